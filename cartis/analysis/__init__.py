"""The analysis of the reference, one module a topic."""
