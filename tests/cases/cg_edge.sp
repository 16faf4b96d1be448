* Independent bench: CLK -> GCLK delays and transitions of an integrated clock gate, enabled.
* Liberty entry: cell @CELL@, pin GCLK, timing(related_pin CLK, combinational,
*   positive_unate): cell_rise, cell_fall, rise_transition, fall_transition at index_1 = CLK
*   transition (ns, 20-80 %), index_2 = GCLK load (pF).
* What (the library header): delay CLK 50 % -> GCLK 50 %; transition GCLK 20 % -> 80 % (rise)
*   or 80 % -> 20 % (fall). Enabled: GATE = 1 (SCE = 0) from the start, so EN = 1 is stored
*   while CLK is low and GCLK follows CLK.
* How: one copy; CLK is a linear ramp (0-100 % = slew / 0.6) rising from 0.1 ns and falling
*   at t_down = 0.1 ns + ramp + 1.5 ns + 25 ns/pF x load; the run ends as long after the fall.
*   GCLK carries the table's load. The other enable pin (SCE) is 0.
*   d_rise, d_fall, t_rise, t_fall (s); g_0, g_1, g_2: GCLK before CLK rises, before CLK falls
*   and at the end, which show the full swing.
* Placeholders, filled by tests/test_liberty_clockgate_independent.py:
*   @MODEL@ @TEMP@ @VDD@   corner: model section, temperature (C), supply (V)
*   @NETLIST@ @CELL@ @PORTS@   netlist file, subckt name, its ports in the file's order
*   @CSLEW@ @LOAD@   CLK transition (ns, 20-80 %), GCLK load (pF)
.lib cornerMOSlv.lib @MODEL@
.temp @TEMP@
.include @NETLIST@
* GATE, SCE and GCLK by name (a cell without SCE leaves that port open)
.subckt cg CLK GATE SCE GCLK VDD VSS
Xcell @PORTS@ @CELL@
.ends

.param vsup = @VDD@
.param tc = {@CSLEW@ * 1e-9 / 0.6}
.param t_down = {0.1e-9 + tc + 1.5e-9 + 25e-9 / 1e-12 * @LOAD@e-12}
.param t_end = {2 * t_down - 0.1e-9}
Vdd vdd 0 {vsup}
Vss vss 0 0
Vclk clk 0 pwl(0 0 0.1n 0 {0.1n + tc} {vsup} {t_down} {vsup} {t_down + tc} 0)
Vgate gate 0 {vsup}
Vsce sce 0 0
Xdut clk gate sce gclk vdd vss cg
Cl gclk 0 @LOAD@p

.tran 1p {t_end + 10p} 0 1p
.meas tran d_rise trig v(clk) val={vsup/2} rise=1 targ v(gclk) val={vsup/2} rise=1
.meas tran d_fall trig v(clk) val={vsup/2} fall=1 targ v(gclk) val={vsup/2} fall=1
.meas tran t_rise trig v(gclk) val={0.2*vsup} rise=1 targ v(gclk) val={0.8*vsup} rise=1
.meas tran t_fall trig v(gclk) val={0.8*vsup} fall=1 targ v(gclk) val={0.2*vsup} fall=1
.meas tran g_0 find v(gclk) at=0.1n
.meas tran g_1 find v(gclk) at={t_down}
.meas tran g_2 find v(gclk) at={t_end}
.end
