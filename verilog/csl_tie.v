// csl_tie
`timescale 1ns/10ps
`celldefine
module csl_tie (HI, LO);

	output HI, LO;

	assign HI = 1'b1;
	assign LO = 1'b0;

endmodule
`endcelldefine
