"""Measurements and post-processing for the Sultrio transmitter benches."""
