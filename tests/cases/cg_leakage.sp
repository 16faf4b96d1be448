* Independent bench: leakage power of an integrated clock gate in each of its states.
* Liberty entry: cell @CELL@, leakage_power (value, when) per reachable state of CLK, the enable
*   pins and the stored IQ (the `when` names GCLK = CLK & IQ instead of IQ), in pW.
* Definition (the library header): static power from all sources: VDD's, and that of each
*   input held at VDD (its gate leakage is dissipated in the cell).
* How: one copy per reachable (CLK h, GATE g, SCE s, stored IQ q), copy c<h><g><s><q> (with CLK
*   low IQ = g | s: 12 states), each on supplies of its own; GCLK carries 1 fF. Every copy
*   starts at CLK = 0, GATE = q, SCE = 0 (the DC point: the latch transparent, EN = q); if
*   h = 1, CLK rises at 0.5 ns (the latch closes on IQ = q); GATE and SCE go to g, s at 1.0
*   ns. 50 ps ramps. Then nothing moves until @TEND@ us, and each source's current is
*   averaged over the last @TAVG@ us (the NAND's foot y creeps long after a write: see the
*   test).
*   idd_<c>, ick_<c>, ig_<c>, is_<c>: those averages (ngspice sign: negative while a source
*   delivers); gclk_<c>: GCLK at the end.
* Placeholders, filled by tests/test_liberty_clockgate_independent.py:
*   @MODEL@ @TEMP@ @VDD@   corner: model section, temperature (C), supply (V)
*   @NETLIST@ @CELL@ @PORTS@   netlist file, subckt name, its ports in the file's order
*   @TEND@ @TAVG@   the run's length and the averaging window at its end (us)
.lib cornerMOSlv.lib @MODEL@
.temp @TEMP@
.include @NETLIST@
.param vsup = @VDD@
* GATE, SCE and GCLK by name (a cell without SCE leaves that port open)
.subckt cg CLK GATE SCE GCLK VDD VSS
Xcell @PORTS@ @CELL@
.ends
* one state: its own supplies and inputs
.subckt state GCLK params: h=0 g=0 s=0 q=0
Vdd vdd 0 {vsup}
Vss vss 0 0
Vck ck 0 pwl(0 0 0.475n 0 0.525n {vsup * h})
Vg gate 0 pwl(0 {vsup * q} 0.975n {vsup * q} 1.025n {vsup * g})
Vs sce 0 pwl(0 0 0.975n 0 1.025n {vsup * s})
Xcell ck gate sce GCLK vdd vss cg
Cl GCLK 0 1f
.ends

Xc0000 g_c0000 state params: h=0 g=0 s=0 q=0
Xc0011 g_c0011 state params: h=0 g=0 s=1 q=1
Xc0101 g_c0101 state params: h=0 g=1 s=0 q=1
Xc0111 g_c0111 state params: h=0 g=1 s=1 q=1
Xc1000 g_c1000 state params: h=1 g=0 s=0 q=0
Xc1001 g_c1001 state params: h=1 g=0 s=0 q=1
Xc1010 g_c1010 state params: h=1 g=0 s=1 q=0
Xc1011 g_c1011 state params: h=1 g=0 s=1 q=1
Xc1100 g_c1100 state params: h=1 g=1 s=0 q=0
Xc1101 g_c1101 state params: h=1 g=1 s=0 q=1
Xc1110 g_c1110 state params: h=1 g=1 s=1 q=0
Xc1111 g_c1111 state params: h=1 g=1 s=1 q=1

.param tend = {@TEND@ * 1e-6}
.param tavg = {(@TEND@ - @TAVG@) * 1e-6}
.tran 1p {tend} 0 {tend / 200}
.meas tran idd_c0000 avg i(v.xc0000.vdd) from={tavg} to={tend}
.meas tran ick_c0000 avg i(v.xc0000.vck) from={tavg} to={tend}
.meas tran ig_c0000 avg i(v.xc0000.vg) from={tavg} to={tend}
.meas tran is_c0000 avg i(v.xc0000.vs) from={tavg} to={tend}
.meas tran gclk_c0000 find v(g_c0000) at={tavg}
.meas tran idd_c0011 avg i(v.xc0011.vdd) from={tavg} to={tend}
.meas tran ick_c0011 avg i(v.xc0011.vck) from={tavg} to={tend}
.meas tran ig_c0011 avg i(v.xc0011.vg) from={tavg} to={tend}
.meas tran is_c0011 avg i(v.xc0011.vs) from={tavg} to={tend}
.meas tran gclk_c0011 find v(g_c0011) at={tavg}
.meas tran idd_c0101 avg i(v.xc0101.vdd) from={tavg} to={tend}
.meas tran ick_c0101 avg i(v.xc0101.vck) from={tavg} to={tend}
.meas tran ig_c0101 avg i(v.xc0101.vg) from={tavg} to={tend}
.meas tran is_c0101 avg i(v.xc0101.vs) from={tavg} to={tend}
.meas tran gclk_c0101 find v(g_c0101) at={tavg}
.meas tran idd_c0111 avg i(v.xc0111.vdd) from={tavg} to={tend}
.meas tran ick_c0111 avg i(v.xc0111.vck) from={tavg} to={tend}
.meas tran ig_c0111 avg i(v.xc0111.vg) from={tavg} to={tend}
.meas tran is_c0111 avg i(v.xc0111.vs) from={tavg} to={tend}
.meas tran gclk_c0111 find v(g_c0111) at={tavg}
.meas tran idd_c1000 avg i(v.xc1000.vdd) from={tavg} to={tend}
.meas tran ick_c1000 avg i(v.xc1000.vck) from={tavg} to={tend}
.meas tran ig_c1000 avg i(v.xc1000.vg) from={tavg} to={tend}
.meas tran is_c1000 avg i(v.xc1000.vs) from={tavg} to={tend}
.meas tran gclk_c1000 find v(g_c1000) at={tavg}
.meas tran idd_c1001 avg i(v.xc1001.vdd) from={tavg} to={tend}
.meas tran ick_c1001 avg i(v.xc1001.vck) from={tavg} to={tend}
.meas tran ig_c1001 avg i(v.xc1001.vg) from={tavg} to={tend}
.meas tran is_c1001 avg i(v.xc1001.vs) from={tavg} to={tend}
.meas tran gclk_c1001 find v(g_c1001) at={tavg}
.meas tran idd_c1010 avg i(v.xc1010.vdd) from={tavg} to={tend}
.meas tran ick_c1010 avg i(v.xc1010.vck) from={tavg} to={tend}
.meas tran ig_c1010 avg i(v.xc1010.vg) from={tavg} to={tend}
.meas tran is_c1010 avg i(v.xc1010.vs) from={tavg} to={tend}
.meas tran gclk_c1010 find v(g_c1010) at={tavg}
.meas tran idd_c1011 avg i(v.xc1011.vdd) from={tavg} to={tend}
.meas tran ick_c1011 avg i(v.xc1011.vck) from={tavg} to={tend}
.meas tran ig_c1011 avg i(v.xc1011.vg) from={tavg} to={tend}
.meas tran is_c1011 avg i(v.xc1011.vs) from={tavg} to={tend}
.meas tran gclk_c1011 find v(g_c1011) at={tavg}
.meas tran idd_c1100 avg i(v.xc1100.vdd) from={tavg} to={tend}
.meas tran ick_c1100 avg i(v.xc1100.vck) from={tavg} to={tend}
.meas tran ig_c1100 avg i(v.xc1100.vg) from={tavg} to={tend}
.meas tran is_c1100 avg i(v.xc1100.vs) from={tavg} to={tend}
.meas tran gclk_c1100 find v(g_c1100) at={tavg}
.meas tran idd_c1101 avg i(v.xc1101.vdd) from={tavg} to={tend}
.meas tran ick_c1101 avg i(v.xc1101.vck) from={tavg} to={tend}
.meas tran ig_c1101 avg i(v.xc1101.vg) from={tavg} to={tend}
.meas tran is_c1101 avg i(v.xc1101.vs) from={tavg} to={tend}
.meas tran gclk_c1101 find v(g_c1101) at={tavg}
.meas tran idd_c1110 avg i(v.xc1110.vdd) from={tavg} to={tend}
.meas tran ick_c1110 avg i(v.xc1110.vck) from={tavg} to={tend}
.meas tran ig_c1110 avg i(v.xc1110.vg) from={tavg} to={tend}
.meas tran is_c1110 avg i(v.xc1110.vs) from={tavg} to={tend}
.meas tran gclk_c1110 find v(g_c1110) at={tavg}
.meas tran idd_c1111 avg i(v.xc1111.vdd) from={tavg} to={tend}
.meas tran ick_c1111 avg i(v.xc1111.vck) from={tavg} to={tend}
.meas tran ig_c1111 avg i(v.xc1111.vg) from={tavg} to={tend}
.meas tran is_c1111 avg i(v.xc1111.vs) from={tavg} to={tend}
.meas tran gclk_c1111 find v(g_c1111) at={tavg}
.end
