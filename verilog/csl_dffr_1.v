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

	// Specify delays: the middle point of the typical Liberty's tables, written by python3 -m char.verilog
	specify
		(negedge RESET_B => (Q : 1'b0)) = (1.4580, 1.4580);
		(posedge CLK => (Q : D)) = (1.7473, 2.4634);
	endspecify

endmodule
`endcelldefine
