// csl_inv_2
`timescale 1ns/10ps
`celldefine
module csl_inv_2 (Y, A);

	output Y;
	input A;

	not (Y, A);

	// Zero until the characteriser writes the typical Liberty
	specify
		(posedge A => (Y : A)) = (0.0, 0.0);
		(negedge A => (Y : A)) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine
