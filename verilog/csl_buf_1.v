// csl_buf_1
`timescale 1ns/10ps
`celldefine
module csl_buf_1 (X, A);

	output X;
	input A;

	buf (X, A);

	// Zero until the characteriser writes the typical Liberty
	specify
		(posedge A => (X : A)) = (0.0, 0.0);
		(negedge A => (X : A)) = (0.0, 0.0);
	endspecify

endmodule
`endcelldefine
