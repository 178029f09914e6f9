import sys

from eritile.cli import main

sys.exit(main())
