* Independent bench: internal power of pin GATE (passive: GATE toggles, Q does not move)
* of a transparent-high D latch, under its `when` states.
* Liberty entry: cell @CELL@, pin GATE, internal_power(when "!D&!Q") and (when "D&Q"):
*   rise_power = GATE rising edge energy, fall_power = GATE falling edge energy (pJ), at
*   index_1 = GATE transition (ns, 20-80 %).
* Definition (the characterizer's, char/characterize.py): E = VDD/2 * (Qvdd + Qvss), Qvdd
*   drawn from VDD and Qvss returned into VSS over the edge's window, each less the static
*   current of the state the window ends in times the window (no load term: Q does not move).
* How: per D level (copy 0: D=0 Q=0, copy 1: D=1 Q=1), on supplies of its own:
*   dut<D>  GATE starts high (DC: transparent, Q = D); window A = [0.1 ns, 2.1 ns]: GATE
*           falls (linear ramp from 0.1 ns, 0-100 % = slew / 0.6); window B = [2.1 ns,
*           4.1 ns]: GATE rises. D is a constant source.
*   fell<D> the same cell whose GATE fell at 0 .. 20 ps: in window A it sits in A's end
*           state (GATE=0, Q=D) and its currents at 2.1 ns are that state's static ones.
*   high<D> GATE held high: B's end state (GATE=1, Q=D), static currents at 4.1 ns.
*   Q carries 1 fF everywhere. Integrated (ngspice sign: negative while a source delivers):
*   qdd, qss, qg (GATE), qd (D) of each dut per window; static: idd, iss, ig, id.
*   The test forms E as the definition above and, by charge conservation, as
*   VDD*Qvdd + VDD/2*(Qgate + QD) (the charges the inputs deliver); the two must agree.
*   q<D>_<k>: Q at 0.1, 2.1, 4.1 ns (k = 0, 1, 2), which show that Q did not move.
* Placeholders, filled by tests/test_liberty_latch_independent.py:
*   @MODEL@ @TEMP@ @VDD@   corner: model section, temperature (C), supply (V)
*   @NETLIST@ @CELL@ @PORTS@   netlist file, subckt name, its ports in the file's order
*   @GSLEW@   GATE transition (ns, 20-80 %)
.lib cornerMOSlv.lib @MODEL@
.temp @TEMP@
.include @NETLIST@
.subckt latch D GATE Q VDD VSS
Xcell @PORTS@ @CELL@
.ends

.param vdd = @VDD@
.param tg = {@GSLEW@ * 1e-9 / 0.6}

* D = 0: when "!D&!Q"
Vdd_0 vdd_0 0 {vdd}
Vss_0 vss_0 0 0
Vg_0 g_0 0 pwl(0 {vdd} 0.1n {vdd} {0.1n + tg} 0 2.1n 0 {2.1n + tg} {vdd})
Vd_0 d_0 0 0
Xdut_0 d_0 g_0 q_0 vdd_0 vss_0 latch
Cq_0 q_0 0 1f
Vddf_0 vddf_0 0 {vdd}
Vssf_0 vssf_0 0 0
Vgf_0 gf_0 0 pwl(0 {vdd} 20p 0)
Vdf_0 df_0 0 0
Xfell_0 df_0 gf_0 qf_0 vddf_0 vssf_0 latch
Cqf_0 qf_0 0 1f
Vddh_0 vddh_0 0 {vdd}
Vssh_0 vssh_0 0 0
Vgh_0 gh_0 0 {vdd}
Vdh_0 dh_0 0 0
Xhigh_0 dh_0 gh_0 qh_0 vddh_0 vssh_0 latch
Cqh_0 qh_0 0 1f

* D = 1: when "D&Q"
Vdd_1 vdd_1 0 {vdd}
Vss_1 vss_1 0 0
Vg_1 g_1 0 pwl(0 {vdd} 0.1n {vdd} {0.1n + tg} 0 2.1n 0 {2.1n + tg} {vdd})
Vd_1 d_1 0 {vdd}
Xdut_1 d_1 g_1 q_1 vdd_1 vss_1 latch
Cq_1 q_1 0 1f
Vddf_1 vddf_1 0 {vdd}
Vssf_1 vssf_1 0 0
Vgf_1 gf_1 0 pwl(0 {vdd} 20p 0)
Vdf_1 df_1 0 {vdd}
Xfell_1 df_1 gf_1 qf_1 vddf_1 vssf_1 latch
Cqf_1 qf_1 0 1f
Vddh_1 vddh_1 0 {vdd}
Vssh_1 vssh_1 0 0
Vgh_1 gh_1 0 {vdd}
Vdh_1 dh_1 0 {vdd}
Xhigh_1 dh_1 gh_1 qh_1 vddh_1 vssh_1 latch
Cqh_1 qh_1 0 1f

.tran 1p 4.2n 0 1p
* window A (GATE falls) and B (GATE rises), D = 0
.meas tran qdd_0a integ i(vdd_0) from=0.1n to=2.1n
.meas tran qss_0a integ i(vss_0) from=0.1n to=2.1n
.meas tran qg_0a integ i(vg_0) from=0.1n to=2.1n
.meas tran qd_0a integ i(vd_0) from=0.1n to=2.1n
.meas tran qdd_0b integ i(vdd_0) from=2.1n to=4.1n
.meas tran qss_0b integ i(vss_0) from=2.1n to=4.1n
.meas tran qg_0b integ i(vg_0) from=2.1n to=4.1n
.meas tran qd_0b integ i(vd_0) from=2.1n to=4.1n
.meas tran idd_0a find i(vddf_0) at=2.1n
.meas tran iss_0a find i(vssf_0) at=2.1n
.meas tran ig_0a find i(vgf_0) at=2.1n
.meas tran id_0a find i(vdf_0) at=2.1n
.meas tran idd_0b find i(vddh_0) at=4.1n
.meas tran iss_0b find i(vssh_0) at=4.1n
.meas tran ig_0b find i(vgh_0) at=4.1n
.meas tran id_0b find i(vdh_0) at=4.1n
.meas tran q0_0 find v(q_0) at=0.1n
.meas tran q0_1 find v(q_0) at=2.1n
.meas tran q0_2 find v(q_0) at=4.1n
.meas tran q0_min min v(q_0) from=0 to=4.1n
.meas tran q0_max max v(q_0) from=0 to=4.1n
* the same, D = 1
.meas tran qdd_1a integ i(vdd_1) from=0.1n to=2.1n
.meas tran qss_1a integ i(vss_1) from=0.1n to=2.1n
.meas tran qg_1a integ i(vg_1) from=0.1n to=2.1n
.meas tran qd_1a integ i(vd_1) from=0.1n to=2.1n
.meas tran qdd_1b integ i(vdd_1) from=2.1n to=4.1n
.meas tran qss_1b integ i(vss_1) from=2.1n to=4.1n
.meas tran qg_1b integ i(vg_1) from=2.1n to=4.1n
.meas tran qd_1b integ i(vd_1) from=2.1n to=4.1n
.meas tran idd_1a find i(vddf_1) at=2.1n
.meas tran iss_1a find i(vssf_1) at=2.1n
.meas tran ig_1a find i(vgf_1) at=2.1n
.meas tran id_1a find i(vdf_1) at=2.1n
.meas tran idd_1b find i(vddh_1) at=4.1n
.meas tran iss_1b find i(vssh_1) at=4.1n
.meas tran ig_1b find i(vgh_1) at=4.1n
.meas tran id_1b find i(vdh_1) at=4.1n
.meas tran q1_0 find v(q_1) at=0.1n
.meas tran q1_1 find v(q_1) at=2.1n
.meas tran q1_2 find v(q_1) at=4.1n
.meas tran q1_min min v(q_1) from=0 to=4.1n
.meas tran q1_max max v(q_1) from=0 to=4.1n
.end
