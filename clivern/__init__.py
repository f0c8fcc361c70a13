"""clivern: measurements for the vernier time-to-digital converter (edge timing, linearity)."""
