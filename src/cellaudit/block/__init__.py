"""Routed blocks (issue 7): netlist generation, DEF merge, power-clock check, block runner."""
