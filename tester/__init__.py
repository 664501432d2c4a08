"""Production tester procedure."""
