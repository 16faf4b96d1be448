* Independent bench: setup_falling constraint of a transparent-high D latch (D, GATE -> Q).
* Liberty entry: cell @CELL@, pin D, timing(related_pin GATE, timing_type setup_falling),
*   rise_constraint (D rises) or fall_constraint (D falls) at index_1 = D transition,
*   index_2 = GATE transition (ns, 20-80 %).
* Criterion (LATCH_SPEC.md): D makes its edge (old -> new) while GATE is high, its 50 % point
*   s before GATE's falling 50 % point; the latch held the old value before. The case passes
*   when Q ends at the new value (within 10 % of the rail at the end of the window) AND Q's
*   50 % crossing comes no later than 1.10 x d_ref after D's 50 % point, d_ref = the D -> Q
*   delay of the same edge with D long before the GATE edge. setup = the smallest passing s.
* How: one copy of the cell, Q loaded with 5 fF. D and GATE are linear ramps (0-100 % =
*   slew / 0.6). GATE starts high and D at the old level: the DC point is the transparent
*   latch holding the old value. The first ramp starts at 0.1 ns; the window ends 1.5 ns
*   after the last ramp ends. prog = (v(Q) - old) / (new - old) is Q's progress (0 = old,
*   1 = new). D's 50 % point is tdat (the middle of its ramp). Pass test of one s:
*     min(prog) from t_lim = tdat + 1.1 d_ref to the window end >= 0.5 (Q is past 50 % at
*     t_lim and never crosses back), and min(prog) over the window's last 0.5 ns >= 0.9.
*   The .control block is the search (nothing from char/):
*     1. s = s_ref = D ramp + GATE ramp + 1 ns (D long before): d_ref = Q 50 % - D 50 %.
*     2. the bracket ends s = +-(D ramp + GATE ramp) / 2 +- 0.5 ns: hi must pass, lo fail.
*     3. bisection on s until hi - lo <= 1 ps (count-bounded: at most 30 steps).
*   (ngspice's control language has no functions: the three cases and the steps are one loop.)
*   Prints setup = hi (the smallest passing s found), setup_lo = lo, d_ref, steps, and the
*   verdicts of the bracket ends hi_pass, lo_pass.
* Placeholders, filled by tests/test_liberty_latch_independent.py:
*   @MODEL@ @TEMP@ @VDD@   corner: model section, temperature (C), supply (V)
*   @NETLIST@ @CELL@ @PORTS@   netlist file, subckt name, its ports in the file's order
*   @VOLD@ @VNEW@   D before / after its edge (V): 0 / VDD for rise_constraint
*   @DSLEW@ @GSLEW@   D and GATE transitions (ns, 20-80 %)
.lib cornerMOSlv.lib @MODEL@
.temp @TEMP@
.include @NETLIST@
.subckt latch D GATE Q VDD VSS
Xcell @PORTS@ @CELL@
.ends

* Times (s): ramps and 50 % points, set by the .control block before every run.
.param td = 1e-10 tg = 1e-10 tdat = 1e-9 tgate = 1e-9
Vdd vdd 0 @VDD@
Vss vss 0 0
Vg gate 0 pwl(0 @VDD@ {tgate - tg/2} @VDD@ {tgate + tg/2} 0)
Vd d 0 pwl(0 @VOLD@ {tdat - td/2} @VOLD@ {tdat + td/2} @VNEW@)
Xdut d gate q vdd vss latch
Cq q 0 5f
* progress of Q from the old to the new level (behavioural probe, no load)
Bq prog 0 V = (v(q) - @VOLD@) / (@VNEW@ - @VOLD@)

.control
let td = @DSLEW@e-9 / 0.6
let tg = @GSLEW@e-9 / 0.6
alterparam td = $&td
alterparam tg = $&tg
let s_ref = td + tg + 1e-9
let lo = -(td + tg) / 2 - 0.5e-9
let hi = (td + tg) / 2 + 0.5e-9
* Every vector the runs update is made here, in the constant plot, so that it outlives the
* transient plots (a `let` of a new name after a `tran` would land in that run's plot).
let s = 0
let tdat = 0
let tgate = 0
let tend = 0
let tstop = 0
let t_last = 0
let d_ref = 0
let t_lim = 0
let ok = 0
let hi_pass = 0
let lo_pass = 0
let steps = 0

* Case k: 0 = the reference, 1 = the bracket top, 2 = its bottom, 3... = bisection steps.
let k = 0
while k lt 33
  if k eq 0
    let s = s_ref
  end
  if k eq 1
    let s = hi
  end
  if k eq 2
    let s = lo
  end
  if k ge 3
    let s = (lo + hi) / 2
  end
  * the first ramp starts at 0.1 ns; D's 50 % point is s before GATE's
  let tdat = 0.1e-9 + td / 2
  if tg / 2 - s gt td / 2
    let tdat = 0.1e-9 + tg / 2 - s
  end
  let tgate = tdat + s
  let tend = tdat + td / 2
  if tgate + tg / 2 gt tend
    let tend = tgate + tg / 2
  end
  let tend = tend + 1.5e-9
  alterparam tdat = $&tdat
  alterparam tgate = $&tgate
  reset
  * (run 10 ps past the window end: `find ... at=` fails at the last time point)
  let tstop = tend + 10e-12
  tran 1e-12 $&tstop 0 1e-12
  if k eq 0
    meas tran t_q50 when v(prog)=0.5 cross=1
    let d_ref = t_q50 - tdat
  end
  let t_lim = tdat + 1.1 * d_ref
  meas tran p_min min v(prog) from=$&t_lim to=$&tend
  let t_last = tend - 0.5e-9
  meas tran p_end min v(prog) from=$&t_last to=$&tend
  * 2 (no verdict) stays if a measurement failed: the test then fails on the log's error
  let ok = 2
  let ok = (p_min ge 0.5) and (p_end ge 0.9)
  echo "case $&k: s $&s pass $&ok (p_min $&p_min, p_end $&p_end)"
  destroy all
  if k eq 1
    let hi_pass = ok
  end
  if k eq 2
    let lo_pass = ok
  end
  if k ge 3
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
echo "d_ref = $&d_ref"
echo "hi_pass = $&hi_pass"
echo "lo_pass = $&lo_pass"
echo "setup = $&hi"
echo "setup_lo = $&lo"
echo "steps = $&steps"
.endc
.end
