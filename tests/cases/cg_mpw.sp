* Independent bench: CLK min_pulse_width of an integrated clock gate (CLK, GATE [, SCE], GCLK).
* Liberty entry: cell @CELL@, pin CLK, timing(related_pin CLK, timing_type min_pulse_width):
*   rise_constraint (the shortest CLK high pulse, @HIGH@ = 1) or fall_constraint (the
*   shortest CLK low pulse, @HIGH@ = 0; the Liberty holds the max over the enable going to 1
*   and to 0) at index_1 = CLK transition (ns, 20-80 %).
* Criterion (char/clockgate.py's, from the project brief); a pulse's width w is 50 % to 50 %
*   (narrower than its ramps the two ramps meet in a triangle whose 50 % points are still w
*   apart); GCLK carries 5 fF; every run starts at the DC point with CLK = 0.
*   High pulse: GATE = 1 (SCE = 0) from the start; CLK rises (50 % at t_c = 0.1 ns + ramp/2)
*     and falls w later. Passes when GCLK reaches 90 % of VDD and is below 10 % of VDD over
*     the last half of the window, which ends @SETTLE@ ns after CLK's falling ramp ended.
*   Low pulse: GATE at the old level @VOLD@ from the start (SCE = 0); CLK rises at t_c
*     (EN = old is stored); @SETTLE@ ns after CLK's ramp ended GATE moves to the new level
*     @VNEW@ (50 % at t_g; the ramp of the smallest constraint slew, 0.0186 ns 20-80 %);
*     @SETTLE@ ns after GATE's ramp ended CLK starts to fall (50 % at t_f) for a low pulse
*     of width w and rises again (50 % at t_f + w). The window (the next high phase) runs
*     from the end of that rising ramp for @SETTLE@ ns. New level 1 passes on a full GCLK
*     pulse in that window: GCLK's first rising 50 % crossing no later than 1.10 x d_ref
*     after t_f + w (d_ref = the CLK -> GCLK delay of a reference copy in the same run:
*     GATE = 1 since the DC point, CLK rising once at t_c), and GCLK reaches 90 % of VDD
*     and stays above it to the window's end. New level 0 passes when GCLK stays below 10 %
*     of VDD over the window: EN was written in the low pulse alone.
*   mpw = the smallest passing w.
* How: CLK is a behavioural source of clipped linear ramps (0-100 % = slew / 0.6),
*     v = VDD * min(ramp((t - t_c) / tc), max(ramp((t_f - t) / tc), ramp((t - t_r) / tc))),
*     ramp(x) = min(max(x + 0.5, 0), 1)
*   with t_f = t_c + w and t_r = 1 s (never) for the high pulse, t_r = t_f + w for the low.
*   Tests of one w, with meas on v(gclk):
*     high:     max v(gclk) over the run >= 0.9 VDD and max over the window's last half <= 0.1 VDD;
*     low, 1:   g_max over the run >= 0.9 VDD; t50, t90 = GCLK's first rising crossings of
*               VDD/2, 0.9 VDD; t50 - (t_f + w) <= 1.1 d_ref, t90 < the window's end and
*               min v(gclk) from t90 + 1 ps to the end >= 0.9 VDD;
*     low, 0:   max v(gclk) over the window <= 0.1 VDD.
*   The .control block is the search (nothing from char/):
*     1. the bracket ends w = CLK ramp + 1 ns (must pass) and w = 0 (must fail).
*     2. bisection on w until hi - lo <= 1 ps (count-bounded: at most 30 steps).
*   (ngspice's control language has no functions: the two cases and the steps are one loop.)
*   Prints mpw = hi (the smallest passing w found), mpw_lo = lo, steps, and the verdicts
*   of the bracket ends hi_pass, lo_pass.
* Placeholders, filled by tests/test_liberty_clockgate_independent.py:
*   @MODEL@ @TEMP@ @VDD@   corner: model section, temperature (C), supply (V)
*   @NETLIST@ @CELL@ @PORTS@   netlist file, subckt name, its ports in the file's order
*   @HIGH@   1: the high pulse (rise_constraint); 0: the low pulse (fall_constraint)
*   @VOLD@ @VNEW@   GATE before / after its edge (V), the low pulse; both VDD for the high
*   @CSLEW@   CLK transition (ns, 20-80 %)
*   @SETTLE@   the criterion's settle time (ns)
.lib cornerMOSlv.lib @MODEL@
.temp @TEMP@
.include @NETLIST@
* GATE, SCE and GCLK by name (a cell without SCE leaves that port open)
.subckt cg CLK GATE SCE GCLK VDD VSS
Xcell @PORTS@ @CELL@
.ends

* Times (s), set by the .control block before every run.
.param tc = 1e-10 t_c = 1e-9 t_f = 2e-9 t_r = 1 t_g = 1e-9
.param tg = {0.0186e-9 / 0.6}
Vdd vdd 0 @VDD@
Vss vss 0 0
Bclk clk 0 V = @VDD@ * min(min(max((time - {t_c}) / {tc} + 0.5, 0), 1),
+   max(min(max(({t_f} - time) / {tc} + 0.5, 0), 1), min(max((time - {t_r}) / {tc} + 0.5, 0), 1)))
Vgate gate 0 pwl(0 @VOLD@ {t_g - tg/2} @VOLD@ {t_g + tg/2} @VNEW@)
Vsce sce 0 0
Xdut clk gate sce gclk vdd vss cg
Cl gclk 0 5f
* the reference: GATE = 1 since the DC point, CLK rising once at t_c
Vclkr clkr 0 pwl(0 0 {t_c - tc/2} 0 {t_c + tc/2} @VDD@)
Xref clkr vdd sce gref vdd vss cg
Cl_r gref 0 5f

.control
let high = @HIGH@
let vsup = @VDD@
let v_half = vsup / 2
let v90 = 0.9 * vsup
let v10 = 0.1 * vsup
let settle = @SETTLE@e-9
let tc = @CSLEW@e-9 / 0.6
let tg = 0.0186e-9 / 0.6
alterparam tc = $&tc
let t_c = 0.1e-9 + tc / 2
let t_g = t_c + tc / 2 + settle + tg / 2
alterparam t_c = $&t_c
alterparam t_g = $&t_g
let lo = 0
let hi = tc + 1e-9
* Every vector the runs update is made here, in the constant plot, so that it outlives the
* transient plots (a `let` of a new name after a `tran` would land in that run's plot).
let w = 0
let t_f = 0
let t_r = 0
let t_win = 0
let tend = 0
let tstop = 0
let t_last = 0
let t_after = 0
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
  if high
    let t_f = t_c + w
    let t_r = 1
    let tend = t_f + tc / 2 + settle
  else
    let t_f = t_g + tg / 2 + settle + tc / 2
    let t_r = t_f + w
    let t_win = t_r + tc / 2
    let tend = t_win + settle
  end
  alterparam t_f = $&t_f
  alterparam t_r = $&t_r
  reset
  * (run 10 ps past the window end: `find ... at=` fails at the last time point; the
  * largest step 2 ps: CLK's corners are no breakpoints of a B source; with 2 ps every verdict
  * came out as with 1 ps, with 5 ps one moved the low pulse 0.8 ps, blat_lgcp_1 at slow)
  let tstop = tend + 10e-12
  tran 1e-12 $&tstop 0 2e-12
  meas tran g_max max v(gclk) from=0 to=$&tend
  * 2 (no verdict) stays if a measurement failed: the test then fails on the log's error
  let ok = 2
  if high
    let t_last = tend - settle / 2
    meas tran g_last max v(gclk) from=$&t_last to=$&tend
    let ok = (g_max ge v90) and (g_last le v10)
  else
    if @VNEW@ gt @VOLD@
      meas tran d_ref trig v(clkr) val=$&v_half rise=1 targ v(gref) val=$&v_half rise=1
      let ok = 0
      if g_max ge v90
        meas tran t50 when v(gclk)=$&v_half rise=1
        meas tran t90 when v(gclk)=$&v90 rise=1
        let t_after = t90 + 1e-12
        meas tran g_after min v(gclk) from=$&t_after to=$&tend
        let ok = (t50 - t_r le 1.1 * d_ref) and (t90 lt tend) and (g_after ge v90)
      end
    else
      meas tran g_win max v(gclk) from=$&t_win to=$&tend
      let ok = g_win le v10
    end
  end
  echo "case $&k: w $&w pass $&ok (g_max $&g_max)"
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
