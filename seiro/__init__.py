"""Measurement and model code for the SEIRO readout."""
