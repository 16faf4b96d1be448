* Independent bench: timing_sense of blat_inv_1 (A -> Y), typ corner.
* Liberty entry: views/lib/blat_typ_1p20V_25C.lib, cell blat_inv_1, pin Y,
*   timing(related_pin A) timing_sense (the library's negative_unate arc).
* What: Y at the DC point with A=0 and with A=1. Y high for A=0 and low for A=1 -> Y inverts A
*   -> negative_unate; the other way round -> positive_unate.
* How: 2 copies, A tied to a rail; one operating point (mos_tt, 25 C, 1.2 V).
*   y_A = v(Y) of the copy with input A.
* Placeholders, filled by tests/test_liberty_independent.py:
*   @NETLIST@  the extracted (klayout-pex) netlist of blat_inv_1
*   @PORTS@    the ports on its .subckt line, in kpex's order (kpex reorders ports)
.lib cornerMOSlv.lib mos_tt
.temp 25
.include @NETLIST@
.subckt inv A Y VDD VSS
Xcell @PORTS@ blat_inv_1
.ends

Vdd vdd 0 1.2
Vss vss 0 0
X0 vss o0 vdd vss inv
X1 vdd o1 vdd vss inv

.control
op
let y_0 = v(o0)
let y_1 = v(o1)
print y_0
print y_1
.endc
.end
