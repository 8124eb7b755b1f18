"""Refit transistor model cards to target I-V curves."""

__version__ = "0.1.0"
