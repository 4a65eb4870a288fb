// csl_nand2_1
`timescale 1ns/10ps
`celldefine
module csl_nand2_1 (Y, A, B);

	output Y;
	input A, B;

	wire both;

	and (both, A, B);
	not (Y, both);

	// Specify delays: the middle point of the typical Liberty's tables, and timing checks: the largest value of each constraint table, written by python3 -m char.verilog
	specify
		(posedge A => (Y : A)) = (0.7488, 0.4546);
		(negedge A => (Y : A)) = (0.7488, 0.4546);
		(posedge B => (Y : B)) = (0.9729, 0.4898);
		(negedge B => (Y : B)) = (0.9729, 0.4898);
	endspecify

endmodule
`endcelldefine
