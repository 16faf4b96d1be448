* Independent bench: min_pulse_width (GATE high) of a transparent-high D latch (D, GATE -> Q).
* Liberty entry: cell @CELL@, pin GATE, timing(related_pin GATE, timing_type min_pulse_width),
*   rise_constraint (the shortest high pulse) at index_1 = GATE transition (ns, 20-80 %).
* Criterion (LATCH_SPEC.md): D set to the opposite of Q long before; a GATE high pulse of
*   width w (50 % to 50 %); the case passes when Q ends at the new value (within 10 % of the
*   rail) and stays there to the end of the window. mpw = the smallest passing w; the
*   Liberty holds the max over D=1 and D=0 (this deck measures one D, @VNEW@).
* How: one copy of the cell, Q loaded with 5 fF. GATE starts high and D at the old level
*   (DC: the transparent latch holds the old value); GATE falls (50 % at 0.1 ns, 50 ps
*   ramp), D goes to the new level 0.2 ns later (50 ps ramp) and has 0.5 ns to settle
*   before the pulse's rising ramp starts; the pulse's rising 50 % point comes at tp, its
*   falling one at tp + w, both ramps with the table's slew (0-100 % = slew / 0.6).
*   GATE is linear ramps clipped to 0 .. VDD:
*     v = VDD * max(ramp((t_close - t) / 50 ps), min(ramp((t - tp) / tg), ramp((tp + w - t) / tg))),
*     ramp(x) = min(max(x + 0.5, 0), 1)
*   so a pulse shorter than the ramp is a triangle whose 50 % points are still w apart.
*   The window ends 1.5 ns after the pulse's falling ramp ends. prog = (v(Q) - old) /
*   (new - old) is Q's progress (0 = old, 1 = new). Pass test of one w: prog(tp) <= 0.1
*   (Q still held the old value) and min(prog) over the window's last 0.5 ns >= 0.9.
*   The .control block is the search (nothing from char/):
*     1. the bracket ends w = GATE ramp + 1 ns (must pass) and w = 0 (must fail).
*     2. bisection on w until hi - lo <= 1 ps (count-bounded: at most 30 steps).
*   (ngspice's control language has no functions: the two cases and the steps are one loop.)
*   Prints mpw = hi (the smallest passing w found), mpw_lo = lo, steps, and the verdicts
*   of the bracket ends hi_pass, lo_pass.
* Placeholders, filled by tests/test_liberty_latch_independent.py:
*   @MODEL@ @TEMP@ @VDD@   corner: model section, temperature (C), supply (V)
*   @NETLIST@ @CELL@ @PORTS@   netlist file, subckt name, its ports in the file's order
*   @VOLD@ @VNEW@   D (and Q) before / after (V): 0 / VDD for the D=1 case
*   @GSLEW@   GATE transition (ns, 20-80 %)
.lib cornerMOSlv.lib @MODEL@
.temp @TEMP@
.include @NETLIST@
.subckt latch D GATE Q VDD VSS
Xcell @PORTS@ @CELL@
.ends

* Times (s), set by the .control block before every run.
.param tg = 1e-10 tclose = 1e-9 tdat = 1e-9 tp = 2e-9 w = 1e-10
Vdd vdd 0 @VDD@
Vss vss 0 0
Bg gate 0 V = @VDD@ * max(min(max(({tclose} - time) / 50e-12 + 0.5, 0), 1),
+   min(min(max((time - {tp}) / {tg} + 0.5, 0), 1), min(max(({tp} + {w} - time) / {tg} + 0.5, 0), 1)))
Vd d 0 pwl(0 @VOLD@ {tdat - 25e-12} @VOLD@ {tdat + 25e-12} @VNEW@)
Xdut d gate q vdd vss latch
Cq q 0 5f
* progress of Q from the old to the new level (behavioural probe, no load)
Bq prog 0 V = (v(q) - @VOLD@) / (@VNEW@ - @VOLD@)

.control
let tg = @GSLEW@e-9 / 0.6
let tclose = 0.1e-9
let tdat = tclose + 0.2e-9
let tp = tdat + 0.5e-9 + tg / 2
alterparam tg = $&tg
alterparam tclose = $&tclose
alterparam tdat = $&tdat
alterparam tp = $&tp
let lo = 0
let hi = tg + 1e-9
* Every vector the runs update is made here, in the constant plot, so that it outlives the
* transient plots (a `let` of a new name after a `tran` would land in that run's plot).
let w = 0
let tend = 0
let tstop = 0
let t_last = 0
let ok = 0
let hi_pass = 0
let lo_pass = 0
let steps = 0

* Case k: 0 = the bracket top, 1 = its bottom, 2... = bisection steps.
let k = 0
while k lt 32
  if k eq 0
    let w = hi
  end
  if k eq 1
    let w = lo
  end
  if k ge 2
    let w = (lo + hi) / 2
  end
  let tend = tp + w + tg / 2 + 1.5e-9
  alterparam w = $&w
  reset
  let tstop = tend + 10e-12
  tran 1e-12 $&tstop 0 1e-12
  let t_last = tend - 0.5e-9
  meas tran p_start find v(prog) at=$&tp
  meas tran p_end min v(prog) from=$&t_last to=$&tend
  * 2 (no verdict) stays if a measurement failed: the test then fails on the log's error
  let ok = 2
  let ok = (p_start le 0.1) and (p_end ge 0.9)
  echo "case $&k: w $&w pass $&ok (p_start $&p_start, p_end $&p_end)"
  destroy all
  if k eq 0
    let hi_pass = ok
  end
  if k eq 1
    let lo_pass = ok
  end
  if k ge 2
    if ok
      let hi = w
    else
      let lo = w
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
echo "mpw = $&hi"
echo "mpw_lo = $&lo"
echo "steps = $&steps"
.endc
.end
