"""tyrwake PLL: bench drivers and measurements."""
