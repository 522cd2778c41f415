"""Error model of the alswap converter: oscillator periods, the controller's sequence and its reads."""
