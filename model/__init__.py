"""Amplifier model."""
