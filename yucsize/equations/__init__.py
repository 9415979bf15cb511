"""Noise and cascade equations."""
