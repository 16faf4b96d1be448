"""Blat: KLayout Python PCells of low-energy clock-path cells for IHP SG13G2.

`import blat` registers the library 'Blat'; then
    layout.create_cell('inv', 'Blat', {'drive': '1'})
"""
from blat.library import LIBRARY_NAME, PCELLS, register

register()
