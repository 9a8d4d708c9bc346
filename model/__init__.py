"""SKIPT behavioural model."""
