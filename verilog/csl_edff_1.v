// csl_edff_1
`timescale 1ns/10ps
`celldefine
module csl_edff_1 (Q, CLK, D, DE);

	output Q;
	input CLK, D, DE;

	reg state;

	// Rising-edge master-slave pair that loads D while DE is high and keeps Q otherwise
	always @(posedge CLK)
		if (DE)
			state <= D;

	buf (Q, state);

	// Specify delays: the middle point of the typical Liberty's tables, and timing checks: the largest value of each constraint table, written by python3 -m char.verilog
	specify
		(posedge CLK => (Q : D)) = (1.9387, 2.5693);
		$width(negedge CLK, 2.6250);
		$width(posedge CLK, 2.4125);
		$setuphold(posedge CLK, negedge D, 2.2188, -0.6813);
		$setuphold(posedge CLK, posedge D, 2.8250, -0.5594);
		$setuphold(posedge CLK, negedge DE, 2.2188, -0.4469);
		$setuphold(posedge CLK, posedge DE, 2.8125, -0.9781);
	endspecify

endmodule
`endcelldefine
