* Independent bench: leakage_power (when "!A&B&S") of blat_tgmux2_1, typ corner.
* Liberty entry: views/lib/blat_typ_1p20V_25C.lib, cell blat_tgmux2_1,
*   leakage_power(when "!A&B&S") value (pW).
* What: static power at the DC point with A=0, B=1, S=1, summed over every source that
*   delivers it: VDD, and the inputs held at VDD (their gate leakage is spent in the cell).
* How: one DC operating point (mos_tt, 25 C, 1.2 V). ngspice's i(Vx) is negative while
*   Vx delivers, so P = -1.2 V * (i_vdd + i_b + i_s) (A and VSS sit at 0 V and deliver no power).
*   i_vss and i_a are printed too (charge conservation: they close the sum).
* Placeholders, filled by tests/test_liberty_independent.py:
*   @NETLIST@  the extracted (klayout-pex) netlist of blat_tgmux2_1
*   @PORTS@    the ports on its .subckt line, in kpex's order (kpex reorders ports)
.lib cornerMOSlv.lib mos_tt
.temp 25
.include @NETLIST@
.subckt mux A B S X VDD VSS
Xcell @PORTS@ blat_tgmux2_1
.ends

Vdd vdd 0 1.2
Vss vss 0 0
Va a 0 0
Vb b 0 1.2
Vs s 0 1.2
Xdut a b s x vdd vss mux

.control
op
let i_vdd = i(vdd)
let i_vss = i(vss)
let i_a = i(va)
let i_b = i(vb)
let i_s = i(vs)
let x_level = v(x)
print i_vdd
print i_vss
print i_a
print i_b
print i_s
print x_level
.endc
.end
