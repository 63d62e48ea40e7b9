"""Measurement code for the awabridge benches."""
