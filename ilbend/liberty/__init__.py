"""Liberty: writer of our characterised libraries and a reader (liberty-parser) for tests."""
