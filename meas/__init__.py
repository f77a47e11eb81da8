"""Measurements for the Bukaro benches."""
