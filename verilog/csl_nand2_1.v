// csl_nand2_1
`timescale 1ns/10ps
`celldefine
module csl_nand2_1 (Y, A, B);

	output Y;
	input A, B;

	wire both;

	and (both, A, B);
	not (Y, both);

	// Zero until the characteriser writes the typical Liberty
	specify
		(posedge A => (Y : A)) = (0.0, 0.0);
		(negedge A => (Y : A)) = (0.0, 0.0);
		(posedge B => (Y : B)) = (0.0, 0.0);
		(negedge B => (Y : B)) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine
