"""SKIPT measurement scripts."""
