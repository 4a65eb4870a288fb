// csl_dffs_1
`timescale 1ns/10ps
`celldefine
module csl_dffs_1 (Q, CLK, D, SET_B);

	output Q;
	input CLK, D, SET_B;

	reg state;

	// Rising-edge master-slave pair, set while SET_B is low
	always @(posedge CLK or negedge SET_B)
		if (!SET_B)
			state <= 1'b1;
		else
			state <= D;

	buf (Q, state);

	// Specify delays: the middle point of the typical Liberty's tables, and timing checks: the largest value of each constraint table, written by python3 -m char.verilog
	specify
		(negedge SET_B => (Q : 1'b1)) = (1.9895, 1.9895);
		(posedge CLK => (Q : D)) = (1.6696, 2.3610);
		$width(negedge CLK, 2.6250);
		$width(posedge CLK, 2.2563);
		$width(negedge SET_B, 1.2500);
		$recrem(posedge SET_B, posedge CLK, 2.2562, -0.1328);
		$setuphold(posedge CLK, negedge D, 1.7031, 0.0406);
		$setuphold(posedge CLK, posedge D, 2.2500, 0.3473);
	endspecify

endmodule
`endcelldefine
