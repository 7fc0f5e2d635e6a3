"""Routed blocks: netlist generation, DEF merge, power-clock check, block runner."""
