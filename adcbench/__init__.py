"""Benches and measurements of the dewtrim cyclic ADC."""
