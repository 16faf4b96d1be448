# Unmet figures

Targets of blat_tgmux2_1 against the kit's sg13g2_mux2_1 that the measurement does not meet, one row each. Written by `python -m signoff.figures report` from the measurement (reports/figures.md has the bench); CI regenerates and compares it. The release refuses while a row is here. date = the day the row was first written (kept while it stays).

| figure | target | measured | ratio | date |
|---|---|---|---|---|
| blat_tgmux2_1 A (S=1, B=0): pin capacitance, rising input | <= 0.70x sg13g2_mux2_1 A0 | 3.87 fF vs 3.97 fF | 0.974 | 2026-12-16 |
| blat_tgmux2_1 A (S=1, B=0): pin capacitance, falling input | <= 0.70x sg13g2_mux2_1 A0 | 3.87 fF vs 3.97 fF | 0.974 | 2026-12-16 |
| blat_tgmux2_1 A (S=1, B=0): delay, rising input | <= 1.05x sg13g2_mux2_1 A0 | 124 ps vs 111 ps | 1.12 | 2026-12-16 |
| blat_tgmux2_1 B (S=0, A=0): pin capacitance, rising input | <= 0.70x sg13g2_mux2_1 A0 | 3.82 fF vs 3.97 fF | 0.961 | 2026-12-16 |
| blat_tgmux2_1 B (S=0, A=0): pin capacitance, falling input | <= 0.70x sg13g2_mux2_1 A0 | 3.82 fF vs 3.97 fF | 0.961 | 2026-12-16 |
| blat_tgmux2_1 B (S=0, A=0): delay, rising input | <= 1.05x sg13g2_mux2_1 A0 | 122 ps vs 111 ps | 1.10 | 2026-12-16 |
| blat_dlhq_1: setup, rise D edge, typ | <= 1.50x sg13g2_dlhq_1 | pending: not measured yet | - | 2026-12-16 |
| blat_dlhq_1: setup, fall D edge, typ | <= 1.50x sg13g2_dlhq_1 | pending: not measured yet | - | 2026-12-16 |
| blat_dlhq_1: setup, rise D edge, slow | <= 1.50x sg13g2_dlhq_1 | pending: not measured yet | - | 2026-12-16 |
| blat_dlhq_1: setup, fall D edge, slow | <= 1.50x sg13g2_dlhq_1 | pending: not measured yet | - | 2026-12-16 |
| blat_dlhq_1: setup + hold, rise D edge, typ | <= 1.50x sg13g2_dlhq_1 | pending: not measured yet | - | 2026-12-16 |
| blat_dlhq_1: setup + hold, fall D edge, typ | <= 1.50x sg13g2_dlhq_1 | pending: not measured yet | - | 2026-12-16 |
| blat_dlhq_1: setup + hold, rise D edge, slow | <= 1.50x sg13g2_dlhq_1 | pending: not measured yet | - | 2026-12-16 |
| blat_dlhq_1: setup + hold, fall D edge, slow | <= 1.50x sg13g2_dlhq_1 | pending: not measured yet | - | 2026-12-16 |
| blat_dlhq_1: area (prBoundary) | <= 1.00x sg13g2_dlhq_1 | pending: not measured yet | - | 2026-12-16 |
