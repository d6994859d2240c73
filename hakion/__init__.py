"""Measurements and design tables of the hakion readout channel."""
