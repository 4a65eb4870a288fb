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

	// Zero until the characteriser writes the typical Liberty
	specify
		(negedge RESET_B => (Q : 1'b0)) = (0.0, 0.0);
		(posedge CLK => (Q : D)) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine
