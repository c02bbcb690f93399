"""Glacol's model of read error, noise and short detection, fitted to block benches."""


class ModelError(Exception):
    """A bench that did not run, or a figure or table that could not be read."""
