"""Bench measurements."""
