"""Simulation: corner model wrappers and functional tests in ngspice against the Verilog models."""
