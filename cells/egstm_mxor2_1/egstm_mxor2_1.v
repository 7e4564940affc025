// egstm_mxor2_1: MCML exclusive OR, Y = A xor B while TAIL is on, both outputs high while it is off
`timescale 1ns/10ps
`celldefine
module egstm_mxor2_1 (Y, YN, A, AN, B, BN, TAIL);

	output Y, YN;
	input A, AN, B, BN, TAIL;

	// Function
	wire sum, sum_n;
	xor (sum, A, B);
	xnor (sum_n, A, B);
	nand (Y, TAIL, sum_n);
	nand (YN, TAIL, sum);

endmodule
`endcelldefine
