* Independent bench: rise_transition of blat_tgmux2_1, arc A -> X (positive_unate), typ.
* Liberty entry: views/lib/blat_typ_1p20V_25C.lib, cell blat_tgmux2_1, pin X,
*   timing(related_pin A) rise_transition at index_1 = 0.3294 ns, index_2 = 0.0234 pF.
* What: time X takes from 20 % to 80 % of VDD while it rises.
* How: S=1 (A selected), B=0; A is a linear ramp 0 -> VDD whose 20-80 % time is 0.3294 ns
*   (0-100 % = 0.3294/0.6 = 0.549 ns) starting at 0.1 ns; X carries 0.0234 pF to ground.
*   Supplies 1.2 V, mos_tt, 25 C.  t_rise = t(X = 0.96 V) - t(X = 0.24 V).
*   x_0 / x_1: X before the edge and at the end (shows that X really rises).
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
Vs s 0 1.2
Vb b 0 0
Va a 0 pwl(0 0 0.1n 0 0.649n 1.2)
Xdut a b s x vdd vss mux
Cl x 0 0.0234p

.tran 1p 2.5n 0 1p
.meas tran t_rise trig v(x) val=0.24 rise=1 targ v(x) val=0.96 rise=1
.meas tran x_0 find v(x) at=0.1n
.meas tran x_1 find v(x) at=2.4n
.end
