"""Sizing and characterisation of SKY130 neuromorphic cells."""

__version__ = "0.1.0"
