"""Blat's Liberty characterizer: ngspice benches for NLDM timing, internal power, pin
capacitance and leakage of small combinational cells (characterize.py) and of latches with
their setup, hold and minimum pulse width searches (latch.py); views.py runs each catalog
cell by its kind, liberty.py writes the text."""
