"""Measurements of the quadrupler benches."""
