"""Snetile: SKY130 1.8 V SRAM layout primitives and an array compiler around the 5TA cell."""

__version__ = "0.1.0"
