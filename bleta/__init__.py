"""BLETA measurement software."""
