"""Measurements of the column readout's benches."""
