"""Dual-rail precharge standard cells for SKY130."""

__version__ = "0.1.0"
