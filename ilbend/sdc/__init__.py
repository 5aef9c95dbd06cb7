"""SDC: constraints written from the spec, and a reader of what we wrote."""
