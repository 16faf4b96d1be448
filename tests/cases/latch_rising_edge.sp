* Independent bench: rising_edge delays GATE -> Q of a transparent-high D latch.
* Liberty entry: cell @CELL@, pin Q, timing(related_pin GATE, timing_type rising_edge),
*   cell_rise and cell_fall at index_1 = GATE transition (ns, 20-80 %), index_2 = Q load (pF).
* What (LATCH_SPEC.md): delay from GATE's rising 50 % point to Q's 50 % point, D set long
*   before: D = 1 gives cell_rise (Q was 0), D = 0 gives cell_fall (Q was 1).
* How: two copies side by side, one per D. Each starts with GATE high and D at Q's old
*   level (DC: the transparent latch holds it); GATE falls (50 % at 0.2 ns, 50 ps ramp),
*   0.2 ns later D goes to the new level (50 ps ramp); 1 ns later GATE rises with the table's
*   slew (linear, 0-100 % = slew / 0.6), its 50 % point at t_open. Q carries the table's
*   load. The run ends 3 ns + 25 ns/pF x load after GATE is high.
*   Measured: d_rise, d_fall (GATE 50 % -> Q 50 %), and Q before t_open (q*_0) and at the
*   end (q*_1), which show that Q held the old value and then switched.
* Placeholders, filled by tests/test_liberty_latch_independent.py:
*   @MODEL@ @TEMP@ @VDD@   corner: model section, temperature (C), supply (V)
*   @NETLIST@ @CELL@ @PORTS@   netlist file, subckt name, its ports in the file's order
*   @GSLEW@ @LOAD@   GATE transition (ns, 20-80 %), Q load (pF)
.lib cornerMOSlv.lib @MODEL@
.temp @TEMP@
.include @NETLIST@
.subckt latch D GATE Q VDD VSS
Xcell @PORTS@ @CELL@
.ends

.param vdd = @VDD@
.param tg = {@GSLEW@ * 1e-9 / 0.6}
.param t_open = {0.2e-9 + 0.025e-9 + 0.2e-9 + 0.025e-9 + 1e-9 + tg / 2}
.param t_end = {t_open + tg / 2 + 3e-9 + 25e-9 / 1e-12 * @LOAD@e-12}
Vdd vdd 0 {vdd}
Vss vss 0 0
* GATE: high, falls at 0.2 ns, rises again at t_open (the measured edge); the same for both
Vg gate 0 pwl(0 {vdd} 0.175n {vdd} 0.225n 0 {t_open - tg/2} 0 {t_open + tg/2} {vdd})
* cell_rise copy: D 0 -> 1 while GATE is low, Q was 0
Vd_r d_r 0 pwl(0 0 0.4n 0 0.45n {vdd})
Xr d_r gate q_r vdd vss latch
Cq_r q_r 0 @LOAD@p
* cell_fall copy: D 1 -> 0 while GATE is low, Q was 1
Vd_f d_f 0 pwl(0 {vdd} 0.4n {vdd} 0.45n 0)
Xf d_f gate q_f vdd vss latch
Cq_f q_f 0 @LOAD@p

.tran 1p {t_end + 10p} 0 1p
.meas tran d_rise trig v(gate) val={vdd/2} td=1n rise=1 targ v(q_r) val={vdd/2} rise=1
.meas tran d_fall trig v(gate) val={vdd/2} td=1n rise=1 targ v(q_f) val={vdd/2} fall=1
.meas tran qr_0 find v(q_r) at={t_open - tg/2}
.meas tran qf_0 find v(q_f) at={t_open - tg/2}
.meas tran qr_1 find v(q_r) at={t_end}
.meas tran qf_1 find v(q_f) at={t_end}
.meas tran t_open_at param='t_open'
.end
