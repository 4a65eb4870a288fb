// csl_bias
`timescale 1ns/10ps
`celldefine
module csl_bias (IREF, VBP);

	// Analogue ports: IREF takes the reference current and VBP carries the
	// bias of every MP_SRC, so the model has no function
	input IREF;
	output VBP;

	specify
	endspecify

endmodule
`endcelldefine
