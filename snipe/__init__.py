"""Simulation drivers and waveform measurements of snipe-synth."""
