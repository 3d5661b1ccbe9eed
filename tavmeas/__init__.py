"""Waveform measurements for the tavstack testbenches."""
