"""clivern's error-and-noise model: parameters from block benches (params), instances and yields (equations)."""
