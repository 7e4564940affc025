// Pulse path: one pulse generator per input, ORed onto the tail

module egstm_pulse_blk (A, TAIL);

	input [3:0] A;
	output TAIL;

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

endmodule
