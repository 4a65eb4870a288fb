// csl_inv_1
`timescale 1ns/10ps
`celldefine
module csl_inv_1 (Y, A);

	output Y;
	input A;

	not (Y, A);

	// Specify delays: the middle point of the typical Liberty's tables, and timing checks: the largest value of each constraint table, written by python3 -m char.verilog
	specify
		(posedge A => (Y : A)) = (0.6075, 0.4634);
		(negedge A => (Y : A)) = (0.6075, 0.4634);
	endspecify

endmodule
`endcelldefine
