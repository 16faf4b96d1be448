# blat_tgmux2_1 beside the kit's sg13g2_mux2_1

Written by `python -m signoff.figures report` (signoff/figures.py); do not edit. CI regenerates it and compares.

Bench: typ corner (mos_tt, 1.2 V, 25 C); linear input ramps, 50 ps 20-80 %; 5 fF on X; the select and the other data input held; one data input rises, then falls. Pin maps: blat_tgmux2_1 X = (A&S)|(B&!S) (X = S ? A : B); sg13g2_mux2_1 X = (!S*A0)+(S*A1) (X = S ? A1 : A0, from the kit Liberty). Both cells extracted the same way: klayout-pex 2.5D, mode CC (signoff/pex.py); the kit cell flattened out of the kit stdcell GDS at run time. The last column is the kit cell on its schematic netlist (kit CDL), a sanity line only.

Definitions: Q_VDD, Q_in = charge delivered by VDD / the input source in a window, less the static current of the state the window ends in times the window length.

- E_cycle = VDD * Q_VDD(rise + fall window) - C_L * VDD^2
- E_rise = VDD * Q_VDD(rise window) - C_L * VDD^2 (X rises then: the load charge comes from VDD on this edge); E_fall = VDD * Q_VDD(fall window); E_rise + E_fall = E_cycle
- E_in = VDD * Q_in(rise window): what a CMOS driver of the pin draws from its supply per input cycle (= C_in,rise * VDD^2)
- pin capacitance = Q_in(rise window) / VDD and -Q_in(fall window) / VDD (full edge, Miller charge included)
- delay = 50 % input to 50 % X; area = prBoundary in the GDS

| figure | unit | blat_tgmux2_1 A (S=1, B=0) | blat_tgmux2_1 B (S=0, A=0) | sg13g2_mux2_1 A0 (S=0, A1=0) | sg13g2_mux2_1 A0 (S=0, A1=0), schematic CDL |
|---|---|---|---|---|---|
| energy, rising input (E_rise) | fJ | 2.11 | 2.19 | 5.86 | 5.11 |
| energy, falling input (E_fall) | fJ | 7.04 | 6.97 | 12.8 | 10.9 |
| energy per cycle from VDD (E_cycle) | fJ | 9.15 | 9.16 | 18.6 | 16.1 |
| input-source energy per cycle (E_in) | fJ | 5.57 | 5.50 | 5.72 | 5.07 |
| pin capacitance, rising input | fF | 3.87 | 3.82 | 3.97 | 3.52 |
| pin capacitance, falling input | fF | 3.87 | 3.82 | 3.97 | 3.52 |
| delay, rising input | ps | 124 | 122 | 111 | 102 |
| delay, falling input | ps | 139 | 140 | 136 | 123 |
| area (prBoundary) | um^2 | 29.0 | 29.0 | 18.1 | 18.1 |

## Targets (blat_tgmux2_1 / sg13g2_mux2_1 extracted, A0)

| figure | target | A (S=1, B=0): ratio | B (S=0, A=0): ratio |
|---|---|---|---|
| energy per cycle | <= 0.60x | 0.492 met | 0.492 met |
| pin capacitance, rising input | <= 0.70x | 0.974 NOT MET | 0.961 NOT MET |
| pin capacitance, falling input | <= 0.70x | 0.974 NOT MET | 0.961 NOT MET |
| delay, rising input | <= 1.05x | 1.12 NOT MET | 1.10 NOT MET |
| delay, falling input | <= 1.05x | 1.03 met | 1.04 met |
| area (prBoundary), the cell's | <= 1.00x | 1.60 NOT MET | 1.60 NOT MET |

## Conflict-free select

S rises, then falls (50 ps ramps) with A and B held at opposite levels (5 fF on X). Per S edge (window from the start of the S ramp to the next one), in aC (1e-18 C):

- conduction: the integral over the window of the DC current from the high data input through TG_A and TG_B in series into the low one, the four TG gates held at the voltages of the transient at each time point (a replica of the two extracted TGs, one operating point per time point): the conflict proper; no capacitance takes part. Pass: < 10.0 aC (500x above the leakage floor of the off TG, 40x below the smallest fault value; see CONFLICT_LIMIT).
- transient min: integral of max(0, min(i out of the high source, i into the low one)) on the transient itself. Not used as the verdict: charging n through the TG that turns on also pushes charge through the n-to-B (A) coupling of the TG that is off into the low source, at the same moment, so coupling counts here.

Planted fault: the extracted blat_tgmux2_1 with TG_A gated by S / !S and TG_B by !S / S (an added inverter, 0.30/0.30 um), the decode bypassed.

| S edge | A, B | blat_tgmux2_1 conduction | fault conduction | blat_tgmux2_1 transient min | fault transient min | blat_tgmux2_1 | fault |
|---|---|---|---|---|---|---|---|
| rise | 1, 0 | 0.0195 | 591 | 196 | 476 | pass | FAIL |
| rise | 0, 1 | 0.0186 | 464 | 115 | 280 | pass | FAIL |
| fall | 1, 0 | 0.0180 | 506 | 158 | 333 | pass | FAIL |
| fall | 0, 1 | 0.0160 | 424 | 120 | 201 | pass | FAIL |
