"""SDF 3.0 writer."""
