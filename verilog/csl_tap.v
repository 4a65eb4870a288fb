// csl_tap
`timescale 1ns/10ps
`celldefine
module csl_tap ();

	specify
	endspecify

endmodule
`endcelldefine
