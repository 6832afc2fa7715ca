"""SLIQ measurements, bench helpers and loop model."""
