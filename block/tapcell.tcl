# Blat block gate: the floorplan's tap step (ORFS TAPCELL_TCL). The platform's own script
# only cuts the rows (the kit's cells tie their wells under the rails); here blat_tap_1 is
# placed in every row as well, the way a user of tapless cells would place it.
cut_rows
tapcell -distance $::env(BLAT_TAP_DISTANCE) -tapcell_master $::env(BLAT_TAP_CELL)
