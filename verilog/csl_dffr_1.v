// csl_dffr_1
`timescale 1ns/10ps
`celldefine
module csl_dffr_1 (Q, CLK, D, RESET_B);

	output Q;
	input CLK, D, RESET_B;

	reg state;

	// Rising-edge master-slave pair, cleared while RESET_B is low
	always @(posedge CLK or negedge RESET_B)
		if (!RESET_B)
			state <= 1'b0;
		else
			state <= D;

	buf (Q, state);

	// Specify delays: the middle point of the typical Liberty's tables, and timing checks: the largest value of each constraint table, written by python3 -m char.verilog
	specify
		(negedge RESET_B => (Q : 1'b0)) = (1.4580, 1.4580);
		(posedge CLK => (Q : D)) = (1.7473, 2.4634);
		$width(negedge CLK, 3.0000);
		$width(posedge CLK, 2.2938);
		$width(negedge RESET_B, 1.9375);
		$recrem(posedge RESET_B, posedge CLK, 2.4437, 1.6250);
		$setuphold(posedge CLK, negedge D, 1.5625, 0.1313);
		$setuphold(posedge CLK, posedge D, 2.6187, 0.3078);
	endspecify

endmodule
`endcelldefine
