"""Blat's Liberty characterizer: ngspice benches for NLDM timing, internal power, pin
capacitance and leakage of small combinational cells (see characterize.py for the methods)."""
