# ------------------------------------------------------------------------------
# __init__.py : kurrentscale, IDDQ sensor sizing and views
# ------------------------------------------------------------------------------
"""Sizes a built-in IDDQ current sensor and builds its views."""

__version__ = "0.1.0"
