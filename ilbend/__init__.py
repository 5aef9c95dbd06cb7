"""Ilbend: characterisation of RC-filter hard macros on SKY130 (description -> signed-off Liberty, SPEF, SDF)."""
__version__ = "0.1.0"
