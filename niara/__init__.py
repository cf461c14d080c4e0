"""NIARA measurement and model code."""
