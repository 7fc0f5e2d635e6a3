"""Characterisation: power-clock generator and ngspice benches for DSCRL cells."""
