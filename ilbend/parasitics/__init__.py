"""Parasitics: the resistor net's RC models and the SPEF writer."""
