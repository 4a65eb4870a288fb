// csl_inv_2
`timescale 1ns/10ps
`celldefine
module csl_inv_2 (Y, A);

	output Y;
	input A;

	not (Y, A);

	// Specify delays: the middle point of the typical Liberty's tables, and timing checks: the largest value of each constraint table, written by python3 -m char.verilog
	specify
		(posedge A => (Y : A)) = (0.2828, 0.3948);
		(negedge A => (Y : A)) = (0.2828, 0.3948);
	endspecify

endmodule
`endcelldefine
