* Independent bench: hold_falling constraint of a transparent-high D latch (D, GATE -> Q).
* Liberty entry: cell @CELL@, pin D, timing(related_pin GATE, timing_type hold_falling),
*   rise_constraint (D rises) or fall_constraint (D falls) at index_1 = D transition,
*   index_2 = GATE transition (ns, 20-80 %).
* Criterion (LATCH_SPEC.md): the latch holds the old value (D = old, GATE high since the
*   start); D makes its edge (old -> new), its 50 % point h after GATE's falling 50 % point
*   (h may be < 0). The case passes when Q never leaves the old value by more than 10 % of
*   VDD to the end of the window. hold = the smallest passing h.
* How: one copy of the cell, Q loaded with 5 fF. D and GATE are linear ramps (0-100 % =
*   slew / 0.6). GATE starts high and D at the old level: the DC point is the transparent
*   latch holding the old value. The first ramp starts at 0.1 ns; the window ends 1.5 ns
*   after the last ramp ends. prog = (v(Q) - old) / (new - old) is Q's progress (0 = old,
*   1 = new). Pass test of one h: -0.1 <= prog <= 0.1 over the whole run.
*   The .control block is the search (nothing from char/):
*     1. the bracket ends h = +-(D ramp + GATE ramp) / 2 +- 0.5 ns: hi must pass, lo fail.
*     2. bisection on h until hi - lo <= 1 ps (count-bounded: at most 30 steps).
*   (ngspice's control language has no functions: the two cases and the steps are one loop.)
*   Prints hold = hi (the smallest passing h found), hold_lo = lo, steps, and the verdicts
*   of the bracket ends hi_pass, lo_pass.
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
let lo = -(td + tg) / 2 - 0.5e-9
let hi = (td + tg) / 2 + 0.5e-9
* Every vector the runs update is made here, in the constant plot, so that it outlives the
* transient plots (a `let` of a new name after a `tran` would land in that run's plot).
let h = 0
let tdat = 0
let tgate = 0
let tend = 0
let tstop = 0
let ok = 0
let hi_pass = 0
let lo_pass = 0
let steps = 0

* Case k: 0 = the bracket top, 1 = its bottom, 2... = bisection steps.
let k = 0
while k lt 32
  if k eq 0
    let h = hi
  end
  if k eq 1
    let h = lo
  end
  if k ge 2
    let h = (lo + hi) / 2
  end
  * the first ramp starts at 0.1 ns; D's 50 % point is h after GATE's
  let tgate = 0.1e-9 + tg / 2
  if td / 2 - h gt tg / 2
    let tgate = 0.1e-9 + td / 2 - h
  end
  let tdat = tgate + h
  let tend = tdat + td / 2
  if tgate + tg / 2 gt tend
    let tend = tgate + tg / 2
  end
  let tend = tend + 1.5e-9
  alterparam tdat = $&tdat
  alterparam tgate = $&tgate
  reset
  let tstop = tend + 10e-12
  tran 1e-12 $&tstop 0 1e-12
  meas tran p_max max v(prog) from=0 to=$&tend
  meas tran p_min min v(prog) from=0 to=$&tend
  * 2 (no verdict) stays if a measurement failed: the test then fails on the log's error
  let ok = 2
  let ok = (p_max le 0.1) and (p_min ge -0.1)
  echo "case $&k: h $&h pass $&ok (p_max $&p_max, p_min $&p_min)"
  destroy all
  if k eq 0
    let hi_pass = ok
  end
  if k eq 1
    let lo_pass = ok
  end
  if k ge 2
    if ok
      let hi = h
    else
      let lo = h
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
echo "hold = $&hi"
echo "hold_lo = $&lo"
echo "steps = $&steps"
.endc
.end
