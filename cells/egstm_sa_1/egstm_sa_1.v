// egstm_sa_1: sense-amplifier flip-flop, Q takes D on CLK rising and holds
`timescale 1ns/10ps
`celldefine
module egstm_sa_1 (Q, QN, CLK, D, DN);

	output Q, QN;
	input CLK, D, DN;

	// An equal pair leaves the sense nodes undecided, so nothing is stored
	reg state;
	always @(posedge CLK)
		if (D !== DN)
			state <= D;

	assign Q = state;
	assign QN = !state;

endmodule
`endcelldefine
