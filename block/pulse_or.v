// Pulse path: one pulse generator per input, ORed onto the tail, and a
// sense amplifier clocked by it

module egstm_pulse_blk (A, D, DN, TAIL, Q, QN);

	input [3:0] A;
	input D, DN;
	output TAIL, Q, QN;

	wire [3:0] pulse;
	wire pulsed;

	// edge pulses
	egstm_pgen_1 pgen0 (.Y(pulse[0]), .A(A[0]));
	egstm_pgen_1 pgen1 (.Y(pulse[1]), .A(A[1]));
	egstm_pgen_1 pgen2 (.Y(pulse[2]), .A(A[2]));
	egstm_pgen_1 pgen3 (.Y(pulse[3]), .A(A[3]));

	// OR and tail driver
	sg13g2_or4_1 combine (.X(pulsed), .A(pulse[0]), .B(pulse[1]), .C(pulse[2]), .D(pulse[3]));
	sg13g2_buf_4 driver (.X(TAIL), .A(pulsed));

	// sense amplifier on the pulse
	egstm_sa_1 sense (.Q(Q), .QN(QN), .CLK(TAIL), .D(D), .DN(DN));

endmodule
