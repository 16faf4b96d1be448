* Independent bench: fall_capacitance of pins S and A of blat_tgmux2_1, typ corner.
* Liberty entry: views/lib/blat_typ_1p20V_25C.lib, cell blat_tgmux2_1, pins S and A:
*   fall_capacitance and fall_capacitance_range.
* What: charge an input source delivers over a whole falling edge (Miller charge included),
*   less its static (gate leakage) current over the window, divided by VDD (pF = pC / V).
* How: the pin ramps 1.2 -> 0 V, 20-80 % = 0.0966 ns (0-100 % 0.161 ns) from 0.1 ns;
*   the charge is integrated over 0.1 .. 3.1 ns (all settled). X carries 0.0648 pF.
*   One copy per state of the other inputs:
*     pin S:  s10  A=1 B=0 (X follows S)   s01  A=0 B=1 (X inverts S)   s00  A=B=0 (X stays)
*     pin A:  asel S=1 B=0 (A selected: drives the TG output node and INV1's gate; X follows)
*             adsel S=0 B=0 (A not selected: only the off TG_A loads it; X stays)
*   q_<copy> = integral of the pin source's current (ngspice sign: negative while it delivers);
*   i_<copy> = current of the same source in a copy held at the end level (static).
*   The test forms C = (q - i*3 ns) / 1.2 V for each copy.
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

Vp_s10 p_s10 0 pwl(0 1.2 0.1n 1.2 0.261n 0)
Xs10 hi lo p_s10 x_s10 vdd vss mux
Cl_s10 x_s10 0 0.0648p
Vq_s10 q_s10 0 0
Xq_s10 hi lo q_s10 xq_s10 vdd vss mux
Clq_s10 xq_s10 0 0.0648p

Vp_s01 p_s01 0 pwl(0 1.2 0.1n 1.2 0.261n 0)
Xs01 lo hi p_s01 x_s01 vdd vss mux
Cl_s01 x_s01 0 0.0648p
Vq_s01 q_s01 0 0
Xq_s01 lo hi q_s01 xq_s01 vdd vss mux
Clq_s01 xq_s01 0 0.0648p

Vp_s00 p_s00 0 pwl(0 1.2 0.1n 1.2 0.261n 0)
Xs00 lo lo p_s00 x_s00 vdd vss mux
Cl_s00 x_s00 0 0.0648p
Vq_s00 q_s00 0 0
Xq_s00 lo lo q_s00 xq_s00 vdd vss mux
Clq_s00 xq_s00 0 0.0648p

Vp_asel p_asel 0 pwl(0 1.2 0.1n 1.2 0.261n 0)
Xasel p_asel lo hi x_asel vdd vss mux
Cl_asel x_asel 0 0.0648p
Vq_asel q_asel 0 0
Xq_asel q_asel lo hi xq_asel vdd vss mux
Clq_asel xq_asel 0 0.0648p

Vp_adsel p_adsel 0 pwl(0 1.2 0.1n 1.2 0.261n 0)
Xadsel p_adsel lo lo x_adsel vdd vss mux
Cl_adsel x_adsel 0 0.0648p
Vq_adsel q_adsel 0 0
Xq_adsel q_adsel lo lo xq_adsel vdd vss mux
Clq_adsel xq_adsel 0 0.0648p

.tran 1p 3.2n 0 1p
.meas tran q_s10 integ i(vp_s10) from=0.1n to=3.1n
.meas tran q_s01 integ i(vp_s01) from=0.1n to=3.1n
.meas tran q_s00 integ i(vp_s00) from=0.1n to=3.1n
.meas tran q_asel integ i(vp_asel) from=0.1n to=3.1n
.meas tran q_adsel integ i(vp_adsel) from=0.1n to=3.1n
.meas tran i_s10 find i(vq_s10) at=3.1n
.meas tran i_s01 find i(vq_s01) at=3.1n
.meas tran i_s00 find i(vq_s00) at=3.1n
.meas tran i_asel find i(vq_asel) at=3.1n
.meas tran i_adsel find i(vq_adsel) at=3.1n
.meas tran x_s10 find v(x_s10) at=3.1n
.meas tran x_s01 find v(x_s01) at=3.1n
.meas tran x_asel find v(x_asel) at=3.1n
.meas tran x_adsel find v(x_adsel) at=3.1n
.end
