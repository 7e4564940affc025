// egstm_mmaj3_1: MCML majority, Y = MAJ(A, B, C) while TAIL is on, both outputs high while it is off
`timescale 1ns/10ps
`celldefine
module egstm_mmaj3_1 (Y, YN, A, AN, B, BN, C, CN, TAIL);

	output Y, YN;
	input A, AN, B, BN, C, CN, TAIL;

	// Function
	wire ab, ac, bc, carry, carry_n;
	and (ab, A, B);
	and (ac, A, C);
	and (bc, B, C);
	or (carry, ab, ac, bc);
	not (carry_n, carry);
	nand (Y, TAIL, carry_n);
	nand (YN, TAIL, carry);

endmodule
`endcelldefine
