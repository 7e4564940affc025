// egstm_mbuf_1: MCML buffer, Y = A while TAIL is on, both outputs high while it is off
`timescale 1ns/10ps
`celldefine
module egstm_mbuf_1 (Y, YN, A, AN, TAIL);

	output Y, YN;
	input A, AN, TAIL;

	// Function
	nand (Y, TAIL, AN);
	nand (YN, TAIL, A);

endmodule
`endcelldefine
