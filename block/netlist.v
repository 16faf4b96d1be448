// Blat block gate: a hand-made gate-level netlist, fed to ORFS through SYNTH_NETLIST_FILES
// (no synthesis, so every cell below reaches the layout as written).
//
// It uses every Blat row cell by name (blat/catalog.py) among kit cells:
// - clock path: clk -> blat_inv_1 -> blat_inv_1 -> clk_b clocks the second flop bank,
//   so CTS and STA must trace the clock through Blat cells;
// - data path: flop bank A (clk) -> blat_tgmux2_1 -> blat_inv_1 -> xor/nand -> blat_dlhq_1
//   (transparent while clk is low: GATE = clk_n, a latch stage between the flop banks whose
//   setup at the closing edge and GATE->Q from the opening edge are timed) -> flop bank B
//   (clk_b); bank B feeds back through the mux B inputs and drives the (inverted) outputs.
// - blat_tap_1 is not instantiated here: the floorplan's tapcell step places it in every row
//   (block/tapcell.tcl), the way a user places a tap cell.
// No cell here is dont_touch: dont_touch cells miss the PDN's global power connection.
// No kit buffer either: ORFS's timing-driven global placement runs remove_buffers, which
// strips every buffer of the netlist (hand-made or not); the drivers are inverters instead.

module blat_block (clk, rst_n, sel, d, q, par);
  input clk;
  input rst_n;
  input sel;
  input [3:0] d;
  output [3:0] q;
  output par;

  wire clk_n, clk_b, sel_n;
  wire [3:0] a, an, b, m, mn, x, y, yl;
  wire p01, p23, p;

  // clock path through the two Blat inverters
  blat_inv_1 u_ckinv0 (.A(clk), .Y(clk_n));
  blat_inv_1 u_ckinv1 (.A(clk_n), .Y(clk_b));

  sg13g2_inv_2 u_selinv (.A(sel), .Y(sel_n));

  // flop bank A, clocked by clk
  sg13g2_dfrbp_1 u_ra0 (.CLK(clk), .D(d[0]), .RESET_B(rst_n), .Q(a[0]), .Q_N(an[0]));
  sg13g2_dfrbp_1 u_ra1 (.CLK(clk), .D(d[1]), .RESET_B(rst_n), .Q(a[1]), .Q_N(an[1]));
  sg13g2_dfrbp_1 u_ra2 (.CLK(clk), .D(d[2]), .RESET_B(rst_n), .Q(a[2]), .Q_N(an[2]));
  sg13g2_dfrbp_1 u_ra3 (.CLK(clk), .D(d[3]), .RESET_B(rst_n), .Q(a[3]), .Q_N(an[3]));

  // S=1 passes A (bank A), S=0 passes B (bank B rotated by one); S is sel inverted
  blat_tgmux2_1 u_mux0 (.A(a[0]), .B(b[3]), .S(sel_n), .X(m[0]));
  blat_tgmux2_1 u_mux1 (.A(a[1]), .B(b[0]), .S(sel_n), .X(m[1]));
  blat_tgmux2_1 u_mux2 (.A(a[2]), .B(b[1]), .S(sel_n), .X(m[2]));
  blat_tgmux2_1 u_mux3 (.A(a[3]), .B(b[2]), .S(sel_n), .X(m[3]));

  blat_inv_1 u_inv0 (.A(m[0]), .Y(mn[0]));
  blat_inv_1 u_inv1 (.A(m[1]), .Y(mn[1]));
  blat_inv_1 u_inv2 (.A(m[2]), .Y(mn[2]));
  blat_inv_1 u_inv3 (.A(m[3]), .Y(mn[3]));

  sg13g2_xor2_1 u_xor0 (.A(mn[0]), .B(an[1]), .X(x[0]));
  sg13g2_xor2_1 u_xor1 (.A(mn[1]), .B(an[2]), .X(x[1]));
  sg13g2_xor2_1 u_xor2 (.A(mn[2]), .B(an[3]), .X(x[2]));
  sg13g2_xor2_1 u_xor3 (.A(mn[3]), .B(an[0]), .X(x[3]));

  sg13g2_nand2_1 u_nand0 (.A(x[0]), .B(a[2]), .Y(y[0]));
  sg13g2_nand2_1 u_nand1 (.A(x[1]), .B(a[3]), .Y(y[1]));
  sg13g2_nand2_1 u_nand2 (.A(x[2]), .B(a[0]), .Y(y[2]));
  sg13g2_nand2_1 u_nand3 (.A(x[3]), .B(a[1]), .Y(y[3]));

  // latch stage, transparent while clk is low (GATE = clk_n)
  blat_dlhq_1 u_lat0 (.D(y[0]), .GATE(clk_n), .Q(yl[0]));
  blat_dlhq_1 u_lat1 (.D(y[1]), .GATE(clk_n), .Q(yl[1]));
  blat_dlhq_1 u_lat2 (.D(y[2]), .GATE(clk_n), .Q(yl[2]));
  blat_dlhq_1 u_lat3 (.D(y[3]), .GATE(clk_n), .Q(yl[3]));

  // flop bank B, clocked by clk_b (after the Blat clock inverters)
  sg13g2_dfrbp_1 u_rb0 (.CLK(clk_b), .D(yl[0]), .RESET_B(rst_n), .Q(b[0]), .Q_N());
  sg13g2_dfrbp_1 u_rb1 (.CLK(clk_b), .D(yl[1]), .RESET_B(rst_n), .Q(b[1]), .Q_N());
  sg13g2_dfrbp_1 u_rb2 (.CLK(clk_b), .D(yl[2]), .RESET_B(rst_n), .Q(b[2]), .Q_N());
  sg13g2_dfrbp_1 u_rb3 (.CLK(clk_b), .D(yl[3]), .RESET_B(rst_n), .Q(b[3]), .Q_N());

  sg13g2_inv_2 u_oinv0 (.A(b[0]), .Y(q[0]));
  sg13g2_inv_2 u_oinv1 (.A(b[1]), .Y(q[1]));
  sg13g2_inv_2 u_oinv2 (.A(b[2]), .Y(q[2]));
  sg13g2_inv_2 u_oinv3 (.A(b[3]), .Y(q[3]));

  sg13g2_xor2_1 u_px0 (.A(b[0]), .B(b[1]), .X(p01));
  sg13g2_xor2_1 u_px1 (.A(b[2]), .B(b[3]), .X(p23));
  sg13g2_xor2_1 u_px2 (.A(p01), .B(p23), .X(p));
  sg13g2_inv_2 u_pinv (.A(p), .Y(par));
endmodule
