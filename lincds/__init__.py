"""Sizing tool for switched-capacitor front ends."""

__version__ = "0.1.0"
