"""SAPCT measurement and model code."""
