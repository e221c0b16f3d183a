"""hagstone-sar measurement and model code."""
