"""Potential-distribution sizing of the converter's blocks."""
