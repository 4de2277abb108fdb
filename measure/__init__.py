"""Measurements on ngspice output that ngspice can't make itself."""
