// csl_buf_1
`timescale 1ns/10ps
`celldefine
module csl_buf_1 (X, A);

	output X;
	input A;

	buf (X, A);

	// Specify delays: the middle point of the typical Liberty's tables, and timing checks: the largest value of each constraint table, written by python3 -m char.verilog
	specify
		(posedge A => (X : A)) = (0.7876, 0.5949);
		(negedge A => (X : A)) = (0.7876, 0.5949);
	endspecify

endmodule
`endcelldefine
