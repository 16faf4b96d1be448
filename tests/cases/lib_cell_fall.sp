* Independent bench: cell_fall of blat_tgmux2_1, arc S -> X (non_unate), typ corner.
* Liberty entry: views/lib/blat_typ_1p20V_25C.lib, cell blat_tgmux2_1, pin X,
*   timing(related_pin S, no when) cell_fall at index_1 = 1.263 ns, index_2 = 0.18 pF.
* What: delay from S crossing 50 % VDD to X crossing 50 % VDD while X falls.
* How: the unconditional table of a non_unate arc is the worse (max) of both senses;
*   two copies run side by side, each with its own S ramp:
*     positive sense  A=1 B=0, S falls VDD -> 0 : X falls (X follows B=0)  -> d_pos
*     negative sense  A=0 B=1, S rises 0 -> VDD : X falls (X follows A=0)  -> d_neg
*   S is a linear ramp whose 20-80 % time is 1.263 ns (0-100 % = 1.263/0.6 = 2.105 ns),
*   starting at 0.1 ns; X carries 0.18 pF to ground. Supplies 1.2 V, mos_tt, 25 C.
*   x*_0 / x*_1: X before the edge and at the end (shows that X really falls).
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

* positive sense: A=1, B=0, S falls
Vs_p s_p 0 pwl(0 1.2 0.1n 1.2 2.205n 0)
Xpos hi lo s_p x_p vdd vss mux
Cl_p x_p 0 0.18p

* negative sense: A=0, B=1, S rises
Vs_n s_n 0 pwl(0 0 0.1n 0 2.205n 1.2)
Xneg lo hi s_n x_n vdd vss mux
Cl_n x_n 0 0.18p

.tran 2p 8n 0 2p
.meas tran d_pos trig v(s_p) val=0.6 fall=1 targ v(x_p) val=0.6 fall=1
.meas tran d_neg trig v(s_n) val=0.6 rise=1 targ v(x_n) val=0.6 fall=1
.meas tran xp_0 find v(x_p) at=0.1n
.meas tran xp_1 find v(x_p) at=7.9n
.meas tran xn_0 find v(x_n) at=0.1n
.meas tran xn_1 find v(x_n) at=7.9n
.end
