// egstm_sa_1: sense-amplifier flip-flop, Q takes D on CLK rising and holds
`timescale 1ns/10ps
`celldefine
module egstm_sa_1 (Q, QN, CLK, D, DN);

	output Q, QN;
	input CLK, D, DN;

	// D equal to DN is outside the legal inputs. The cell then decides on its
	// own offset, and the model holds Q, so it does not show that.
	reg state;
	always @(posedge CLK)
		if (D !== DN)
			state <= D;

	assign Q = state;
	assign QN = !state;

endmodule
`endcelldefine
