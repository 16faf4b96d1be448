* Blat cell schematics, hand-written (never derived from the layout).
* Devices as in the kit CDL: M-prefixed sg13_lv_nmos / sg13_lv_pmos, d g s b.
* Row cells only: this is the file a user passes to the flow (write_cdl -masters).
* The primitives' test subcircuits are in primitives.cdl.

************************************************************************
* blat_inv_1: Y = !A
************************************************************************
.SUBCKT blat_inv_1 Y A VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.62u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
.ENDS

************************************************************************
* blat_tgmux2_1: X = S ? A : B  (thesis Table 1: S=1 passes A, S=0 passes B)
* Break-before-make select decode:
*   gAb = NAND(S, gBb)  gA = INV(gAb)  gB = NOR(S, gA)  gBb = INV(gB)
* TG_A (A -> n) conducts with gA=1/gAb=0, TG_B (B -> n) with gB=1/gBb=0;
* n is restored to X by INV1 (nb) and INV2.
************************************************************************
.SUBCKT blat_tgmux2_1 X A B S VDD VSS
*.PININFO A:I B:I S:I X:O VDD:B VSS:B
* NAND2: gAb = !(S & gBb)
MP1 gAb S VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP2 gAb gBb VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN1 gAb S x1 VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN2 x1 gBb VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* INV3: gA = !gAb
MP3 gA gAb VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN3 gA gAb VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* NOR2: gB = !(S | gA)
MP5 y1 gA VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MP4 gB S y1 VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN4 gB S VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN5 gB gA VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* INV6: gBb = !gB
MP6 gBb gB VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN6 gBb gB VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* TG_A and TG_B into n
MN7 A gA n VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP7 A gAb n VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN8 B gB n VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP8 B gBb n VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* INV1: nb = !n ; INV2: X = !nb
MN9 nb n VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP9 nb n VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN10 X nb VSS VSS sg13_lv_nmos m=1 w=0.55u l=0.13u ng=1
MP10 X nb VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
.ENDS

************************************************************************
* blat_dlhq_1: transparent-high D latch, Q = D while GATE = 1, holds while GATE = 0
* Clock load: the two write NMOS only (no clock inverter, no clocked keeper).
*   Db = !D (INV0); GATE = 1 joins D to M and Db to Mb (MN1, MN2): the side that
*   goes low pulls its node down, the keeper pair (cross-coupled INV3/INV4:
*   M = !Mb, Mb = !M) completes the flip and holds the state statically.
*   Q = !Mb (INV5, the drive stage).
************************************************************************
.SUBCKT blat_dlhq_1 Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
* INV0: Db = !D
MN0 Db D VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP0 Db D VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* write pair, gated by GATE
MN1 D GATE M VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MN2 Db GATE Mb VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
* keeper: INV3 M = !Mb, INV4 Mb = !M
MN3 M Mb VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP3 M Mb VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
MN4 Mb M VSS VSS sg13_lv_nmos m=1 w=0.30u l=0.13u ng=1
MP4 Mb M VDD VDD sg13_lv_pmos m=1 w=0.30u l=0.13u ng=1
* INV5: Q = !Mb
MN5 Q Mb VSS VSS sg13_lv_nmos m=1 w=0.62u l=0.13u ng=1
MP5 Q Mb VDD VDD sg13_lv_pmos m=1 w=1.00u l=0.13u ng=1
.ENDS

************************************************************************
* blat_tap_1: well tie alone (N+ in NWell to VDD, P+ in the substrate to VSS), no devices
************************************************************************
.SUBCKT blat_tap_1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
