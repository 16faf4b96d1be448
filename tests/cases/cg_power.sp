* Independent bench: internal energies and pin charges of an integrated clock gate.
* Liberty entries: cell @CELL@
*   pin GCLK internal_power(related_pin CLK, when GATE [| SCE]): rise_power, fall_power at
*     index_1 = CLK transition (ns, 20-80 %), index_2 = GCLK load (pF)    -- copy `on`
*   pin CLK internal_power(when !GATE [& !SCE]): rise_power, fall_power at index_1 = CLK
*     transition                                                          -- copy `off`
*   pin GATE internal_power(when !CLK): rise_power, fall_power at index_1 = GATE transition
*                                                                         -- copy `g`
*   pin SCE internal_power(when !CLK): the same with SCE toggling          -- copy `s`
*   pin CLK rise_capacitance, fall_capacitance (and their ranges): enabled and disabled
*     CLK charges (copies `on`, `off`)
* Definition (the library header): E = VDD/2 * (Qvdd + Qvss - Cload*VDD), Qvdd drawn from VDD
*   and Qvss returned into VSS over the edge's window (from the start of the input ramp until
*   the next one), each less the static current of the state the window ends in times the
*   window; Cload*VDD only when GCLK switched. Pin capacitance = the charge the pin's source
*   delivers over the whole window (less its static current) / VDD.
* How: each dynamic copy on supplies of its own; its input rises (linear ramp, 0-100 % =
*   slew / 0.6) from 0.1 ns (window a = [0.1 ns, 0.1 ns + W]) and falls from 0.1 ns + W
*   (window b = [0.1 ns + W, 0.1 ns + 2 W]); W = the longer ramp + 1.5 ns + 40 ns/pF x load.
*     on   GATE = 1, SCE = 0: CLK rises and GCLK rises (a), CLK falls and GCLK falls (b)
*     off  GATE = 0, SCE = 0: CLK toggles, GCLK stays low
*     g    CLK = 0, SCE = 0: GATE toggles (EN follows, GCLK stays low)
*     s    CLK = 0, GATE = 0: SCE toggles
*   Static currents, from copies that sit in each end state (ngspice solves CLK = 0 states by
*   DC; a CLK = 1 state is bistable, so those copies get there by a 20 ps CLK edge at the
*   start, from the DC point with EN = GATE):
*     onh  CLK = 1, GATE = 1 (EN = 1)    onl  CLK = 0, GATE = 1 (also GATE's high end state)
*     offh CLK = 1, GATE = 0 (EN = 0)    offl CLK = 0, GATE = 0 (also GATE's and SCE's low end)
*     sh   CLK = 0, SCE = 1
*   GCLK carries the table's load everywhere. Integrated (ngspice sign: negative while a
*   source delivers): qdd, qss, qck (CLK), qg (GATE), qs (SCE) of each dynamic copy and window;
*   static: idd, iss, ick, ig, is of each static copy. The test forms E as the definition
*   above and, by charge conservation, as VDD*Qvdd + VDD/2*(Qck + Qg + Qs) - Cload*VDD^2
*   (GCLK rising only); the two must agree. gclk_on_<k>: GCLK at 0.1 ns, 0.1 ns + W,
*   0.1 ns + 2 W (k = 0, 1, 2); gclk_<copy>_max: GCLK's max over the run (it stays low);
*   gclk_onh, gclk_offh: the static copies' GCLK. w_len = W (s), c_load = the load (F).
* Placeholders, filled by tests/test_liberty_clockgate_independent.py:
*   @MODEL@ @TEMP@ @VDD@   corner: model section, temperature (C), supply (V)
*   @NETLIST@ @CELL@ @PORTS@   netlist file, subckt name, its ports in the file's order
*   @CSLEW@ @LOAD@ @ESLEW@   CLK transition (ns, 20-80 %), GCLK load (pF), GATE / SCE transition
.lib cornerMOSlv.lib @MODEL@
.temp @TEMP@
.include @NETLIST@
* GATE, SCE and GCLK by name (a cell without SCE leaves that port open)
.subckt cg CLK GATE SCE GCLK VDD VSS
Xcell @PORTS@ @CELL@
.ends

.param vsup = @VDD@
.param tc = {@CSLEW@ * 1e-9 / 0.6}
.param te = {@ESLEW@ * 1e-9 / 0.6}
.param w = {max(tc, te) + 1.5e-9 + 40e-9 / 1e-12 * @LOAD@e-12}
.param ta = 0.1n
.param tb = {ta + w}
.param tz = {ta + 2 * w}
.param cl = {@LOAD@ * 1e-12}

* on: enabled, CLK toggles
Vdd_on vdd_on 0 {vsup}
Vss_on vss_on 0 0
Vck_on ck_on 0 pwl(0 0 {ta} 0 {ta + tc} {vsup} {tb} {vsup} {tb + tc} 0)
Vg_on g_on 0 {vsup}
Vs_on s_on 0 0
Xon ck_on g_on s_on gclk_on vdd_on vss_on cg
Cl_on gclk_on 0 @LOAD@p

* off: disabled, CLK toggles
Vdd_off vdd_off 0 {vsup}
Vss_off vss_off 0 0
Vck_off ck_off 0 pwl(0 0 {ta} 0 {ta + tc} {vsup} {tb} {vsup} {tb + tc} 0)
Vg_off g_off 0 0
Vs_off s_off 0 0
Xoff ck_off g_off s_off gclk_off vdd_off vss_off cg
Cl_off gclk_off 0 @LOAD@p

* g: CLK low, GATE toggles
Vdd_g vdd_g 0 {vsup}
Vss_g vss_g 0 0
Vck_g ck_g 0 0
Vg_g g_g 0 pwl(0 0 {ta} 0 {ta + te} {vsup} {tb} {vsup} {tb + te} 0)
Vs_g s_g 0 0
Xg ck_g g_g s_g gclk_g vdd_g vss_g cg
Cl_g gclk_g 0 @LOAD@p

* s: CLK low, SCE toggles
Vdd_s vdd_s 0 {vsup}
Vss_s vss_s 0 0
Vck_s ck_s 0 0
Vg_s g_s 0 0
Vs_s s_s 0 pwl(0 0 {ta} 0 {ta + te} {vsup} {tb} {vsup} {tb + te} 0)
Xs ck_s g_s s_s gclk_s vdd_s vss_s cg
Cl_s gclk_s 0 @LOAD@p

* static copies
Vdd_onh vdd_onh 0 {vsup}
Vss_onh vss_onh 0 0
Vck_onh ck_onh 0 pwl(0 0 20p {vsup})
Vg_onh g_onh 0 {vsup}
Vs_onh s_onh 0 0
Xonh ck_onh g_onh s_onh gclk_onh vdd_onh vss_onh cg
Cl_onh gclk_onh 0 @LOAD@p
Vdd_onl vdd_onl 0 {vsup}
Vss_onl vss_onl 0 0
Vck_onl ck_onl 0 0
Vg_onl g_onl 0 {vsup}
Vs_onl s_onl 0 0
Xonl ck_onl g_onl s_onl gclk_onl vdd_onl vss_onl cg
Cl_onl gclk_onl 0 @LOAD@p
Vdd_offh vdd_offh 0 {vsup}
Vss_offh vss_offh 0 0
Vck_offh ck_offh 0 pwl(0 0 20p {vsup})
Vg_offh g_offh 0 0
Vs_offh s_offh 0 0
Xoffh ck_offh g_offh s_offh gclk_offh vdd_offh vss_offh cg
Cl_offh gclk_offh 0 @LOAD@p
Vdd_offl vdd_offl 0 {vsup}
Vss_offl vss_offl 0 0
Vck_offl ck_offl 0 0
Vg_offl g_offl 0 0
Vs_offl s_offl 0 0
Xoffl ck_offl g_offl s_offl gclk_offl vdd_offl vss_offl cg
Cl_offl gclk_offl 0 @LOAD@p
Vdd_sh vdd_sh 0 {vsup}
Vss_sh vss_sh 0 0
Vck_sh ck_sh 0 0
Vg_sh g_sh 0 0
Vs_sh s_sh 0 {vsup}
Xsh ck_sh g_sh s_sh gclk_sh vdd_sh vss_sh cg
Cl_sh gclk_sh 0 @LOAD@p

* largest step 1 ps (with 2 ps, ngspice stopped on "timestep too small" at the end of the
* 1.263 ns GATE ramp)
.tran 1p {tz + 10p} 0 1p
* dynamic copies: charges per window (a: the input rises, b: it falls)
.meas tran qdd_on_a integ i(vdd_on) from={ta} to={tb}
.meas tran qss_on_a integ i(vss_on) from={ta} to={tb}
.meas tran qck_on_a integ i(vck_on) from={ta} to={tb}
.meas tran qg_on_a integ i(vg_on) from={ta} to={tb}
.meas tran qs_on_a integ i(vs_on) from={ta} to={tb}
.meas tran qdd_on_b integ i(vdd_on) from={tb} to={tz}
.meas tran qss_on_b integ i(vss_on) from={tb} to={tz}
.meas tran qck_on_b integ i(vck_on) from={tb} to={tz}
.meas tran qg_on_b integ i(vg_on) from={tb} to={tz}
.meas tran qs_on_b integ i(vs_on) from={tb} to={tz}
.meas tran qdd_off_a integ i(vdd_off) from={ta} to={tb}
.meas tran qss_off_a integ i(vss_off) from={ta} to={tb}
.meas tran qck_off_a integ i(vck_off) from={ta} to={tb}
.meas tran qg_off_a integ i(vg_off) from={ta} to={tb}
.meas tran qs_off_a integ i(vs_off) from={ta} to={tb}
.meas tran qdd_off_b integ i(vdd_off) from={tb} to={tz}
.meas tran qss_off_b integ i(vss_off) from={tb} to={tz}
.meas tran qck_off_b integ i(vck_off) from={tb} to={tz}
.meas tran qg_off_b integ i(vg_off) from={tb} to={tz}
.meas tran qs_off_b integ i(vs_off) from={tb} to={tz}
.meas tran qdd_g_a integ i(vdd_g) from={ta} to={tb}
.meas tran qss_g_a integ i(vss_g) from={ta} to={tb}
.meas tran qck_g_a integ i(vck_g) from={ta} to={tb}
.meas tran qg_g_a integ i(vg_g) from={ta} to={tb}
.meas tran qs_g_a integ i(vs_g) from={ta} to={tb}
.meas tran qdd_g_b integ i(vdd_g) from={tb} to={tz}
.meas tran qss_g_b integ i(vss_g) from={tb} to={tz}
.meas tran qck_g_b integ i(vck_g) from={tb} to={tz}
.meas tran qg_g_b integ i(vg_g) from={tb} to={tz}
.meas tran qs_g_b integ i(vs_g) from={tb} to={tz}
.meas tran qdd_s_a integ i(vdd_s) from={ta} to={tb}
.meas tran qss_s_a integ i(vss_s) from={ta} to={tb}
.meas tran qck_s_a integ i(vck_s) from={ta} to={tb}
.meas tran qg_s_a integ i(vg_s) from={ta} to={tb}
.meas tran qs_s_a integ i(vs_s) from={ta} to={tb}
.meas tran qdd_s_b integ i(vdd_s) from={tb} to={tz}
.meas tran qss_s_b integ i(vss_s) from={tb} to={tz}
.meas tran qck_s_b integ i(vck_s) from={tb} to={tz}
.meas tran qg_s_b integ i(vg_s) from={tb} to={tz}
.meas tran qs_s_b integ i(vs_s) from={tb} to={tz}
* static copies: currents at the end
.meas tran idd_onh find i(vdd_onh) at={tz}
.meas tran iss_onh find i(vss_onh) at={tz}
.meas tran ick_onh find i(vck_onh) at={tz}
.meas tran ig_onh find i(vg_onh) at={tz}
.meas tran is_onh find i(vs_onh) at={tz}
.meas tran idd_onl find i(vdd_onl) at={tz}
.meas tran iss_onl find i(vss_onl) at={tz}
.meas tran ick_onl find i(vck_onl) at={tz}
.meas tran ig_onl find i(vg_onl) at={tz}
.meas tran is_onl find i(vs_onl) at={tz}
.meas tran idd_offh find i(vdd_offh) at={tz}
.meas tran iss_offh find i(vss_offh) at={tz}
.meas tran ick_offh find i(vck_offh) at={tz}
.meas tran ig_offh find i(vg_offh) at={tz}
.meas tran is_offh find i(vs_offh) at={tz}
.meas tran idd_offl find i(vdd_offl) at={tz}
.meas tran iss_offl find i(vss_offl) at={tz}
.meas tran ick_offl find i(vck_offl) at={tz}
.meas tran ig_offl find i(vg_offl) at={tz}
.meas tran is_offl find i(vs_offl) at={tz}
.meas tran idd_sh find i(vdd_sh) at={tz}
.meas tran iss_sh find i(vss_sh) at={tz}
.meas tran ick_sh find i(vck_sh) at={tz}
.meas tran ig_sh find i(vg_sh) at={tz}
.meas tran is_sh find i(vs_sh) at={tz}
* GCLK: its swing (on) or that it stayed low (off, g, s); the static copies' levels
.meas tran gclk_on_0 find v(gclk_on) at={ta}
.meas tran gclk_on_1 find v(gclk_on) at={tb}
.meas tran gclk_on_2 find v(gclk_on) at={tz}
.meas tran gclk_off_max max v(gclk_off) from=0 to={tz}
.meas tran gclk_g_max max v(gclk_g) from=0 to={tz}
.meas tran gclk_s_max max v(gclk_s) from=0 to={tz}
.meas tran gclk_onh find v(gclk_onh) at={tb}
.meas tran gclk_offh find v(gclk_offh) at={tb}
.meas tran w_len param='w'
.meas tran c_load param='cl'
.end
