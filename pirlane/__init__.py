"""Pirlane design scripts: kit runner, measurements and loop equations."""
