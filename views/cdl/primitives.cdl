* Blat primitives' test subcircuits, hand-written (never derived from the layout).
* Not for the flow: views/cdl/blat.cdl holds the row cells a user passes to write_cdl.
* Each primitive is built alone in a row frame (blat/build.py PRIMITIVES) for its own
* DRC, LVS and DC test.

************************************************************************
* blat_tg: complementary transmission gate (primitive, not a row cell)
************************************************************************
.SUBCKT blat_tg A Y EN ENB VDD VSS
*.PININFO A:B Y:B EN:I ENB:I VDD:B VSS:B
MN0 A EN Y VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP0 A ENB Y VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
.ENDS

************************************************************************
* blat_cinv: clocked (C2MOS, tristate) inverter, Y = !A while EN = 1 / ENB = 0,
* Y floats while EN = 0 / ENB = 1. Clocked devices next to Y.
************************************************************************
.SUBCKT blat_cinv A Y EN ENB VDD VSS
*.PININFO A:I Y:O EN:I ENB:I VDD:B VSS:B
MP0 x1 A VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP1 Y ENB x1 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN1 Y EN x2 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN0 x2 A VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
.ENDS
