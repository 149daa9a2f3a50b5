"""Benches and measurements of the bogvco PLL."""
