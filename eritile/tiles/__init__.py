"""The tile library."""
