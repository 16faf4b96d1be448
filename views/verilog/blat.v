// Blat standard cells: behavioural models, written by signoff/verilog.py from
// blat_typ_1p20V_25C.lib (library blat_typ_1p20V_25C). Do not edit by hand.
`timescale 1ns/1ps

// blat_inv_1: Y = !A
`celldefine
module blat_inv_1 (Y, A);

	output Y;
	input A;

	// Function
	assign Y = ~A;

	// Timing: (rise, fall) ns = Liberty cell_rise, cell_fall at index_1[0] = 0.0186 ns, index_2[0] = 0.001 pF
	specify
		(A => Y) = (0.021, 0.021);
	endspecify

endmodule
`endcelldefine

// blat_tgmux2_1: X = (A&S)|(B&!S)
`celldefine
module blat_tgmux2_1 (X, A, B, S);

	output X;
	input A, B, S;

	// Function
	assign X = (A & S) | (B & ~S);

	// Timing: (rise, fall) ns = Liberty cell_rise, cell_fall at index_1[0] = 0.0186 ns, index_2[0] = 0.001 pF
	specify
		(A => X) = (0.095, 0.109);
		(B => X) = (0.093, 0.110);
		if (A == 1'b1 && B == 1'b0)
			(S => X) = (0.282, 0.342);
		if (A == 1'b0 && B == 1'b1)
			(S => X) = (0.357, 0.337);
		ifnone
			(S => X) = (0.357, 0.342);
	endspecify

endmodule
`endcelldefine

// blat_dlhq_1: Q = IQ; latch enable GATE, data_in D
`celldefine
module blat_dlhq_1 (Q, D, GATE);

	output Q;
	input D, GATE;
	reg IQ;

	// Function: transparent while the enable holds, else IQ keeps its value
	always @*
		if (GATE) IQ = D;
	assign Q = IQ;

	// Timing (ns): paths = Liberty cell_rise, cell_fall at index_1[0] = 0.0186 ns, index_2[0] = 0.001 pF;
	// $setup, $hold = max(rise_constraint, fall_constraint) at index_1[0] = 0.0186 ns, index_2[0] = 0.0186 ns
	//   (Liberty setup 0.143, hold -0.064; a limit < 0 is written 0); $width = min_pulse_width at index_1[0] = 0.0186 ns
	specify
		(D => Q) = (0.150, 0.130);
		(posedge GATE => (Q : D)) = (0.138, 0.121);
		$setup(D, negedge GATE, 0.143);
		$hold(negedge GATE, D, 0.000);
		$width(posedge GATE, 0.118);
	endspecify

endmodule
`endcelldefine

// blat_tap_1: well tie, physical only (no logic, no ports)
`celldefine
module blat_tap_1 ();
endmodule
`endcelldefine
