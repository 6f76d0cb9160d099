"""Checks that the project writes for what sign-off does not judge."""
