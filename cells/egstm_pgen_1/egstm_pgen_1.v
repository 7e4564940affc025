// egstm_pgen_1: pulse of width W on either edge of A
//
// Written by hand, because the settled output is always 0 and a Liberty
// function has no memory of the last value of A, so it cannot describe the pulse.
//
// A's edges must be at least twice the pulse width apart. The model does not merge
// or drop closer edges as the cell does.
`timescale 1ns/1ps
`celldefine
module egstm_pgen_1 (Y, A);

	output Y;
	input A;

	// pulse width at vdd/2, in ps
	parameter W = 400;

	// transport delay, as the inverter chain passes every edge
	reg delayed;
	always @(A)
		delayed <= #(W * 1.0e-3) A;

	assign Y = A ^ delayed;

endmodule
`endcelldefine
