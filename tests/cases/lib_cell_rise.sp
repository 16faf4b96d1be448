* Independent bench: cell_rise of blat_tgmux2_1, arc S -> X (non_unate), typ corner.
* Liberty entry: views/lib/blat_typ_1p20V_25C.lib, cell blat_tgmux2_1, pin X,
*   timing(related_pin S, no when) cell_rise at index_1 = 0.0966 ns, index_2 = 0.0648 pF.
* What: delay from S crossing 50 % VDD to X crossing 50 % VDD while X rises.
* How: a non_unate arc's unconditional table is the worse (max) of both senses, so two
*   copies run side by side, each with its own S ramp:
*     positive sense  A=1 B=0, S rises 0 -> VDD : X rises (X follows A)   -> d_pos
*     negative sense  A=0 B=1, S falls VDD -> 0 : X rises (X follows B)   -> d_neg
*   S is a linear ramp whose 20-80 % time is 0.0966 ns (0-100 % = 0.0966/0.6 = 0.161 ns),
*   starting at 0.1 ns; X carries 0.0648 pF to ground. Supplies 1.2 V, mos_tt, 25 C.
*   x*_0 / x*_1: X before the edge and at the end (shows that X really rises).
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
Vhi hi 0 1.2
Vlo lo 0 0

* positive sense: A=1, B=0, S rises
Vs_p s_p 0 pwl(0 0 0.1n 0 0.261n 1.2)
Xpos hi lo s_p x_p vdd vss mux
Cl_p x_p 0 0.0648p

* negative sense: A=0, B=1, S falls
Vs_n s_n 0 pwl(0 1.2 0.1n 1.2 0.261n 0)
Xneg lo hi s_n x_n vdd vss mux
Cl_n x_n 0 0.0648p

.tran 1p 3n 0 1p
.meas tran d_pos trig v(s_p) val=0.6 rise=1 targ v(x_p) val=0.6 rise=1
.meas tran d_neg trig v(s_n) val=0.6 fall=1 targ v(x_n) val=0.6 rise=1
.meas tran xp_0 find v(x_p) at=0.1n
.meas tran xp_1 find v(x_p) at=2.9n
.meas tran xn_0 find v(x_n) at=0.1n
.meas tran xn_1 find v(x_n) at=2.9n
.end
