* Independent bench: the statetable of an integrated clock gate, simulated row by row.
* Liberty entry: cell @CELL@, statetable ("CLK GATE [SCE]", "IQ") and GCLK's state_function
*   "CLK * IQ": each row of CLK, GATE, SCE levels, from each stored IQ, gives the next IQ
*   (L, H, or N: IQ unchanged).
* How: one copy per input row (CLK level h, GATE g, SCE s) and stored IQ q, copy c<h><g><s><q>,
*   all 16; GCLK carries 5 fF. IQ is read through GCLK while CLK is high (GCLK = CLK & IQ).
*   Every copy starts at CLK = 0, GATE = q, SCE = 0 (the DC point: the latch transparent,
*   EN = q); CLK rises at 0.5 ns (the latch closes on IQ = q; g1 = GCLK at 0.9 ns shows q).
*     h = 1 (rows "H - -"): CLK stays high; GATE, SCE go to g, s at 1.0 ns, inside the high
*       phase; g3 = GCLK at 5.0 ns is IQ after the row; gmin, gmax over 0.9 .. 5.0 ns show
*       that GCLK never moved.
*     h = 0 (rows "L g s"): CLK falls at 2.0 ns; GATE, SCE go to g, s at 2.5 ns, inside the
*       low phase; g2 = GCLK at 3.5 ns (CLK low: GCLK must be low whatever IQ); CLK rises
*       again at 4.0 ns; g3 = GCLK at 5.0 ns is IQ after the row; gmin, gmax over 4.4 .. 5.0
*       ns show that GCLK stayed there.
*   Every edge is a 50 ps linear ramp (its 50 % point at the times above).
*   The test reads g3 > VDD/2 as IQ = H, below as L, and compares with the table's row.
* Placeholders, filled by tests/test_liberty_clockgate_independent.py:
*   @MODEL@ @TEMP@ @VDD@   corner: model section, temperature (C), supply (V)
*   @NETLIST@ @CELL@ @PORTS@   netlist file, subckt name, its ports in the file's order
.lib cornerMOSlv.lib @MODEL@
.temp @TEMP@
.include @NETLIST@
.param vsup = @VDD@
* GATE, SCE and GCLK by name (a cell without SCE leaves that port open)
.subckt cg CLK GATE SCE GCLK VDD VSS
Xcell @PORTS@ @CELL@
.ends
* one row from one stored IQ: its own sources
.subckt row GCLK VDD VSS params: h=0 g=0 s=0 q=0
.param tr = {1e-9 + 1.5e-9 * (1 - h)}
Vck ck 0 pwl(0 0 0.475n 0 0.525n {vsup} 1.975n {vsup} 2.025n {vsup * h} 3.975n {vsup * h}
+ 4.025n {vsup})
Vg gate 0 pwl(0 {vsup * q} {tr - 25e-12} {vsup * q} {tr + 25e-12} {vsup * g})
Vs sce 0 pwl(0 0 {tr - 25e-12} 0 {tr + 25e-12} {vsup * s})
Xcell ck gate sce GCLK VDD VSS cg
Cl GCLK 0 5f
.ends

Vdd vdd 0 {vsup}
Vss vss 0 0
Xc0000 g_c0000 vdd vss row params: h=0 g=0 s=0 q=0
Xc0001 g_c0001 vdd vss row params: h=0 g=0 s=0 q=1
Xc0010 g_c0010 vdd vss row params: h=0 g=0 s=1 q=0
Xc0011 g_c0011 vdd vss row params: h=0 g=0 s=1 q=1
Xc0100 g_c0100 vdd vss row params: h=0 g=1 s=0 q=0
Xc0101 g_c0101 vdd vss row params: h=0 g=1 s=0 q=1
Xc0110 g_c0110 vdd vss row params: h=0 g=1 s=1 q=0
Xc0111 g_c0111 vdd vss row params: h=0 g=1 s=1 q=1
Xc1000 g_c1000 vdd vss row params: h=1 g=0 s=0 q=0
Xc1001 g_c1001 vdd vss row params: h=1 g=0 s=0 q=1
Xc1010 g_c1010 vdd vss row params: h=1 g=0 s=1 q=0
Xc1011 g_c1011 vdd vss row params: h=1 g=0 s=1 q=1
Xc1100 g_c1100 vdd vss row params: h=1 g=1 s=0 q=0
Xc1101 g_c1101 vdd vss row params: h=1 g=1 s=0 q=1
Xc1110 g_c1110 vdd vss row params: h=1 g=1 s=1 q=0
Xc1111 g_c1111 vdd vss row params: h=1 g=1 s=1 q=1

* largest step 10 ps: only levels are read
.tran 1p 5.1n 0 10p
.meas tran g1_c0000 find v(g_c0000) at=0.9n
.meas tran g2_c0000 find v(g_c0000) at=3.5n
.meas tran g3_c0000 find v(g_c0000) at=5.0n
.meas tran gmin_c0000 min v(g_c0000) from=4.4n to=5.0n
.meas tran gmax_c0000 max v(g_c0000) from=4.4n to=5.0n
.meas tran g1_c0001 find v(g_c0001) at=0.9n
.meas tran g2_c0001 find v(g_c0001) at=3.5n
.meas tran g3_c0001 find v(g_c0001) at=5.0n
.meas tran gmin_c0001 min v(g_c0001) from=4.4n to=5.0n
.meas tran gmax_c0001 max v(g_c0001) from=4.4n to=5.0n
.meas tran g1_c0010 find v(g_c0010) at=0.9n
.meas tran g2_c0010 find v(g_c0010) at=3.5n
.meas tran g3_c0010 find v(g_c0010) at=5.0n
.meas tran gmin_c0010 min v(g_c0010) from=4.4n to=5.0n
.meas tran gmax_c0010 max v(g_c0010) from=4.4n to=5.0n
.meas tran g1_c0011 find v(g_c0011) at=0.9n
.meas tran g2_c0011 find v(g_c0011) at=3.5n
.meas tran g3_c0011 find v(g_c0011) at=5.0n
.meas tran gmin_c0011 min v(g_c0011) from=4.4n to=5.0n
.meas tran gmax_c0011 max v(g_c0011) from=4.4n to=5.0n
.meas tran g1_c0100 find v(g_c0100) at=0.9n
.meas tran g2_c0100 find v(g_c0100) at=3.5n
.meas tran g3_c0100 find v(g_c0100) at=5.0n
.meas tran gmin_c0100 min v(g_c0100) from=4.4n to=5.0n
.meas tran gmax_c0100 max v(g_c0100) from=4.4n to=5.0n
.meas tran g1_c0101 find v(g_c0101) at=0.9n
.meas tran g2_c0101 find v(g_c0101) at=3.5n
.meas tran g3_c0101 find v(g_c0101) at=5.0n
.meas tran gmin_c0101 min v(g_c0101) from=4.4n to=5.0n
.meas tran gmax_c0101 max v(g_c0101) from=4.4n to=5.0n
.meas tran g1_c0110 find v(g_c0110) at=0.9n
.meas tran g2_c0110 find v(g_c0110) at=3.5n
.meas tran g3_c0110 find v(g_c0110) at=5.0n
.meas tran gmin_c0110 min v(g_c0110) from=4.4n to=5.0n
.meas tran gmax_c0110 max v(g_c0110) from=4.4n to=5.0n
.meas tran g1_c0111 find v(g_c0111) at=0.9n
.meas tran g2_c0111 find v(g_c0111) at=3.5n
.meas tran g3_c0111 find v(g_c0111) at=5.0n
.meas tran gmin_c0111 min v(g_c0111) from=4.4n to=5.0n
.meas tran gmax_c0111 max v(g_c0111) from=4.4n to=5.0n
.meas tran g1_c1000 find v(g_c1000) at=0.9n
.meas tran g2_c1000 find v(g_c1000) at=3.5n
.meas tran g3_c1000 find v(g_c1000) at=5.0n
.meas tran gmin_c1000 min v(g_c1000) from=0.9n to=5.0n
.meas tran gmax_c1000 max v(g_c1000) from=0.9n to=5.0n
.meas tran g1_c1001 find v(g_c1001) at=0.9n
.meas tran g2_c1001 find v(g_c1001) at=3.5n
.meas tran g3_c1001 find v(g_c1001) at=5.0n
.meas tran gmin_c1001 min v(g_c1001) from=0.9n to=5.0n
.meas tran gmax_c1001 max v(g_c1001) from=0.9n to=5.0n
.meas tran g1_c1010 find v(g_c1010) at=0.9n
.meas tran g2_c1010 find v(g_c1010) at=3.5n
.meas tran g3_c1010 find v(g_c1010) at=5.0n
.meas tran gmin_c1010 min v(g_c1010) from=0.9n to=5.0n
.meas tran gmax_c1010 max v(g_c1010) from=0.9n to=5.0n
.meas tran g1_c1011 find v(g_c1011) at=0.9n
.meas tran g2_c1011 find v(g_c1011) at=3.5n
.meas tran g3_c1011 find v(g_c1011) at=5.0n
.meas tran gmin_c1011 min v(g_c1011) from=0.9n to=5.0n
.meas tran gmax_c1011 max v(g_c1011) from=0.9n to=5.0n
.meas tran g1_c1100 find v(g_c1100) at=0.9n
.meas tran g2_c1100 find v(g_c1100) at=3.5n
.meas tran g3_c1100 find v(g_c1100) at=5.0n
.meas tran gmin_c1100 min v(g_c1100) from=0.9n to=5.0n
.meas tran gmax_c1100 max v(g_c1100) from=0.9n to=5.0n
.meas tran g1_c1101 find v(g_c1101) at=0.9n
.meas tran g2_c1101 find v(g_c1101) at=3.5n
.meas tran g3_c1101 find v(g_c1101) at=5.0n
.meas tran gmin_c1101 min v(g_c1101) from=0.9n to=5.0n
.meas tran gmax_c1101 max v(g_c1101) from=0.9n to=5.0n
.meas tran g1_c1110 find v(g_c1110) at=0.9n
.meas tran g2_c1110 find v(g_c1110) at=3.5n
.meas tran g3_c1110 find v(g_c1110) at=5.0n
.meas tran gmin_c1110 min v(g_c1110) from=0.9n to=5.0n
.meas tran gmax_c1110 max v(g_c1110) from=0.9n to=5.0n
.meas tran g1_c1111 find v(g_c1111) at=0.9n
.meas tran g2_c1111 find v(g_c1111) at=3.5n
.meas tran g3_c1111 find v(g_c1111) at=5.0n
.meas tran gmin_c1111 min v(g_c1111) from=0.9n to=5.0n
.meas tran gmax_c1111 max v(g_c1111) from=0.9n to=5.0n
.end
