"""Capacitance-to-period converter: measurement, sizing and model code."""
