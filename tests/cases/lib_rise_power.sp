* Independent bench: rise_power of blat_tgmux2_1, internal_power(related_pin S, when "A&!B"),
* typ corner.  Liberty entry: views/lib/blat_typ_1p20V_25C.lib, cell blat_tgmux2_1, pin X,
*   internal_power(related_pin S, when A&!B) rise_power at index_1 = 0.0966 ns, index_2 = 0.001 pF.
* What: internal energy (pJ) of the event "S rises, X rises" with A=1, B=0.
* Definition (the library header): E = VDD/2 * (Qvdd + Qvss - Cload*VDD), Qvdd drawn from
*   VDD and Qvss returned into VSS from the start of the S ramp until all has settled, each
*   less the static current times the window.
* How: S is a linear ramp 0 -> VDD, 20-80 % = 0.0966 ns (0-100 % 0.161 ns) from 0.1 ns;
*   X carries 1 fF. The window is 0.1 .. 2.1 ns (the cell settles in < 1 ns at this load).
*   Every source's charge is integrated (ngspice sign: negative while the source delivers):
*   qdd, qss, qs (S), qa, qb. The static currents come from a second copy held in the end
*   state (S=1) on sources of its own (vddq, vssq, vsq, vaq, vbq): its currents are the DC
*   ones throughout. The test forms E both as the definition above and, by charge
*   conservation, as VDD*Qvdd + VDD/2*(Qs + Qa + Qb) - Cload*VDD^2; the two must agree.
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
Va a 0 1.2
Vb b 0 0
Vs s 0 pwl(0 0 0.1n 0 0.261n 1.2)
Xdut a b s x vdd vss mux
Cl x 0 1f

* the same cell held in the end state: static currents
Vddq vddq 0 1.2
Vssq vssq 0 0
Vaq aq 0 1.2
Vbq bq 0 0
Vsq sq 0 1.2
Xq aq bq sq xq vddq vssq mux
Clq xq 0 1f

.tran 1p 2.2n 0 1p
.meas tran qdd integ i(vdd) from=0.1n to=2.1n
.meas tran qss integ i(vss) from=0.1n to=2.1n
.meas tran qs integ i(vs) from=0.1n to=2.1n
.meas tran qa integ i(va) from=0.1n to=2.1n
.meas tran qb integ i(vb) from=0.1n to=2.1n
.meas tran idd_q find i(vddq) at=2.1n
.meas tran iss_q find i(vssq) at=2.1n
.meas tran is_q find i(vsq) at=2.1n
.meas tran ia_q find i(vaq) at=2.1n
.meas tran ib_q find i(vbq) at=2.1n
.meas tran x_0 find v(x) at=0.1n
.meas tran x_1 find v(x) at=2.1n
.end
