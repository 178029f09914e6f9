"""Layout checks that extraction can't make."""
