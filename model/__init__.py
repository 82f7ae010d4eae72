"""Tervane: measurements, bench scripts and the loop model (Python, numpy and scipy)."""
