"""Measurements and simulation helpers for the Addquen benches."""
