* Independent bench: timing_sense of every arc of blat_tgmux2_1 (A, B, S -> X), typ corner.
* Liberty entry: views/lib/blat_typ_1p20V_25C.lib, cell blat_tgmux2_1, pin X: timing_sense of
*   timing(related_pin A), (B), (S) and of the conditional S groups (when "A&!B", "!A&B").
* What: X at the DC point of each of the 8 input states. From that table the test finds,
*   per input and per state of the other two, whether X follows the input (positive), inverts
*   it (negative) or ignores it: positive only -> positive_unate, negative only ->
*   negative_unate, both -> non_unate; a `when` group gets the sense its state shows.
* How: 8 copies, inputs tied to the rails; one operating point (mos_tt, 25 C, 1.2 V).
*   x_ABS = v(X) of the copy with A, B, S as the three digits.
* Placeholders, filled by tests/test_liberty_independent.py:
*   @NETLIST@  the extracted (klayout-pex) netlist of blat_tgmux2_1
*   @PORTS@    the ports on its .subckt line, in kpex's order (kpex reorders ports)
.lib cornerMOSlv.lib mos_tt
.temp 25
.include @NETLIST@
.subckt mux A B S X VDD VSS
Xcell @PORTS@ blat_tgmux2_1
.ends

Vdd vdd 0 1.2
Vss vss 0 0
X000 vss vss vss o000 vdd vss mux
X001 vss vss vdd o001 vdd vss mux
X010 vss vdd vss o010 vdd vss mux
X011 vss vdd vdd o011 vdd vss mux
X100 vdd vss vss o100 vdd vss mux
X101 vdd vss vdd o101 vdd vss mux
X110 vdd vdd vss o110 vdd vss mux
X111 vdd vdd vdd o111 vdd vss mux

.control
op
let x_000 = v(o000)
print x_000
let x_001 = v(o001)
print x_001
let x_010 = v(o010)
print x_010
let x_011 = v(o011)
print x_011
let x_100 = v(o100)
print x_100
let x_101 = v(o101)
print x_101
let x_110 = v(o110)
print x_110
let x_111 = v(o111)
print x_111
.endc
.end
