"""Characterisation of the library's cells in ngspice, for Liberty and Verilog views."""
