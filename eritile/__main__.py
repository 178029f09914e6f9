import sys

from eritile.build import main

sys.exit(main())
