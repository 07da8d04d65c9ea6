"""Bothmode tile clock: bench and model code."""
