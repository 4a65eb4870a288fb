// csl_fill
`timescale 1ns/10ps
`celldefine
module csl_fill ();

	specify
	endspecify

endmodule
`endcelldefine
