* Independent bench: setup_rising constraint of an integrated clock gate (CLK, GATE [, SCE], GCLK).
* Liberty entry: cell @CELL@, pin GATE (or SCE), timing(related_pin CLK, timing_type
*   setup_rising), rise_constraint (the pin rises) or fall_constraint (it falls) at
*   index_1 = the pin's transition, index_2 = CLK transition (ns, 20-80 %).
* Criterion (char/clockgate.py's, from the project brief): CLK is low from the start and the
*   pin under test at its old level (the DC point: the latch transparent, EN = old; the other
*   enable pin is held at 0); the pin makes its edge, its 50 % point s before CLK's rising
*   50 % point; CLK then stays high. The pin rising passes when that high phase has a full
*   GCLK pulse, falling when it has no pulse; setup = the smallest passing s.
*   Full pulse: GCLK's first rising 50 % crossing no later than 1.10 x d_ref after CLK's
*     rising 50 % point, d_ref = the CLK -> GCLK delay of a reference copy in the same run
*     (the pin under test at 1 since the DC point, the same CLK), and GCLK reaches 90 % of VDD
*     and stays above it to the window's end.
*   No pulse: GCLK stays below 10 % of VDD to the window's end.
*   The window (the judged CLK high phase; CLK stays high) ends @SETTLE@ ns after the later
*   of the CLK ramp's and the pin ramp's ends.
* How: the cell, GCLK loaded with 5 fF, beside the reference copy; the pin and CLK are linear
*   ramps (0-100 % = slew / 0.6), the first one starting at 0.1 ns.
*   Tests of one case, with meas on v(gclk) (g_max = its max over the run):
*     full pulse: g_max >= 0.9 VDD; t50, t90 = its first rising crossings of VDD/2, 0.9 VDD;
*                 t50 - tclk <= 1.1 d_ref and min v(gclk) from t90 + 1 ps to the end
*                 >= 0.9 VDD (the `when`s are asked only once g_max shows the crossings);
*     no pulse:   g_max <= 0.1 VDD.
*   The .control block is the search (nothing from char/):
*     1. the bracket ends s = +-(pin ramp + CLK ramp) / 2 +- 0.5 ns: hi must pass, lo fail.
*     2. bisection on s until hi - lo <= 1 ps (count-bounded: at most 30 steps).
*   (ngspice's control language has no functions: the two cases and the steps are one loop.)
*   Prints setup = hi (the smallest passing s found), setup_lo = lo, steps, and the verdicts
*   of the bracket ends hi_pass, lo_pass.
* Placeholders, filled by tests/test_liberty_clockgate_independent.py:
*   @MODEL@ @TEMP@ @VDD@   corner: model section, temperature (C), supply (V)
*   @NETLIST@ @CELL@ @PORTS@   netlist file, subckt name, its ports in the file's order
*   @GATENET@ @SCENET@   the nets on GATE and SCE: `en` (the pin under test) or `side` (held 0)
*   @VOLD@ @VNEW@   the pin before / after its edge (V): 0 / VDD for rise_constraint
*   @ESLEW@ @CSLEW@   the pin's and CLK's transitions (ns, 20-80 %)
*   @SETTLE@   the criterion's settle time (ns)
.lib cornerMOSlv.lib @MODEL@
.temp @TEMP@
.include @NETLIST@
* GATE, SCE and GCLK by name (a cell without SCE leaves that port open)
.subckt cg CLK GATE SCE GCLK VDD VSS
Xcell @PORTS@ @CELL@
.ends

* Times (s): ramps and 50 % points, set by the .control block before every run.
.param te = 1e-10 tc = 1e-10 ten = 1e-9 tclk = 1e-9
Vdd vdd 0 @VDD@
Vss vss 0 0
Vclk clk 0 pwl(0 0 {tclk - tc/2} 0 {tclk + tc/2} @VDD@)
Ven en 0 pwl(0 @VOLD@ {ten - te/2} @VOLD@ {ten + te/2} @VNEW@)
Vside side 0 0
Xdut clk @GATENET@ @SCENET@ gclk vdd vss cg
Cl gclk 0 5f
* the reference: the pin under test at 1 since the DC point, the same CLK
Ven_r en_r 0 @VDD@
Vside_r side_r 0 0
Xref clk @GATENET@_r @SCENET@_r gref vdd vss cg
Cl_r gref 0 5f

.control
* the pin rising asks for a full pulse, falling for none
let pulse = @VNEW@ gt @VOLD@
let vsup = @VDD@
let v_half = vsup / 2
let v90 = 0.9 * vsup
let v10 = 0.1 * vsup
let te = @ESLEW@e-9 / 0.6
let tc = @CSLEW@e-9 / 0.6
alterparam te = $&te
alterparam tc = $&tc
let lo = -(te + tc) / 2 - 0.5e-9
let hi = (te + tc) / 2 + 0.5e-9
* Every vector the runs update is made here, in the constant plot, so that it outlives the
* transient plots (a `let` of a new name after a `tran` would land in that run's plot).
let ten = 0
let tclk = 0
let tend = 0
let tstop = 0
let t_after = 0
let ok = 0
let hi_pass = 0
let lo_pass = 0
let steps = 0
let s = 0

* Case k: 0 = the bracket top, 1 = its bottom, 2... = bisection steps.
let k = 0
while k lt 32
  if k eq 0
    let s = hi
  end
  if k eq 1
    let s = lo
  end
  if k ge 2
    let s = (lo + hi) / 2
  end
  * the first ramp starts at 0.1 ns; the pin's 50 % point is s before CLK's
  let ten = 0.1e-9 + te / 2
  if tc / 2 - s gt te / 2
    let ten = 0.1e-9 + tc / 2 - s
  end
  let tclk = ten + s
  let tend = ten + te / 2
  if tclk + tc / 2 gt tend
    let tend = tclk + tc / 2
  end
  let tend = tend + @SETTLE@e-9
  alterparam ten = $&ten
  alterparam tclk = $&tclk
  reset
  * (run 10 ps past the window end: `find ... at=` fails at the last time point; the
  * largest step 5 ps: every verdict of a search came out as with 1 ps, blat_lgcp_1 at slow)
  let tstop = tend + 10e-12
  tran 1e-12 $&tstop 0 5e-12
  meas tran g_max max v(gclk) from=0 to=$&tend
  meas tran d_ref trig v(clk) val=$&v_half rise=1 targ v(gref) val=$&v_half rise=1
  * 2 (no verdict) stays if a measurement failed: the test then fails on the log's error
  let ok = 2
  if pulse
    let ok = 0
    if g_max ge v90
      meas tran t50 when v(gclk)=$&v_half rise=1
      meas tran t90 when v(gclk)=$&v90 rise=1
      let t_after = t90 + 1e-12
      meas tran g_after min v(gclk) from=$&t_after to=$&tend
      let ok = (t50 - tclk le 1.1 * d_ref) and (g_after ge v90)
    end
  else
    let ok = g_max le v10
  end
  echo "case $&k: s $&s pass $&ok (g_max $&g_max)"
  destroy all
  if k eq 0
    let hi_pass = ok
  end
  if k eq 1
    let lo_pass = ok
  end
  if k ge 2
    if ok
      let hi = s
    else
      let lo = s
    end
    let steps = steps + 1
    if hi - lo le 1e-12
      break
    end
  end
  let k = k + 1
end
echo "hi_pass = $&hi_pass"
echo "lo_pass = $&lo_pass"
echo "setup = $&hi"
echo "setup_lo = $&lo"
echo "steps = $&steps"
.endc
.end
