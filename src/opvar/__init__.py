"""Opvar: delay and delay mismatch of ASAP7 clock-path cells from ngspice."""

__version__ = "0.1.0"
