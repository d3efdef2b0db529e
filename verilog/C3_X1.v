// C3_X1 three-input Muller C-element
// Written by glint_celem.views.verilog from the Liberty library
// glint_celem_tt. Each specify delay is the cell_rise and cell_fall entry at
// an input slew of 0.0966 ns and a load of 0.0234 pF.

`timescale 1ns/1ps

`ifndef GLINT_CELEM_C3_X1_IQ_UDP
`define GLINT_CELEM_C3_X1_IQ_UDP
primitive glint_celem_c3_x1_iq (IQ, A, B, C);
	output IQ;
	reg IQ;
	input A, B, C;

	table
	//	A B C : IQ : IQ+
		0 0 0 : ? : 0;
		0 1 1 : ? : -;
		1 0 0 : ? : -;
		1 1 1 : ? : 1;
		? 0 1 : ? : -;
		? 1 0 : ? : -;
		0 0 x : 0 : -;
		0 1 x : ? : -;
		0 x 0 : 0 : -;
		0 x 1 : ? : -;
		1 0 x : ? : -;
		1 1 x : 1 : -;
		1 x 0 : ? : -;
		1 x 1 : 1 : -;
		x 0 0 : 0 : -;
		x 1 1 : 1 : -;
		0 x x : 0 : -;
		1 x x : 1 : -;
		x 0 x : 0 : -;
		x 1 x : 1 : -;
		x x 0 : 0 : -;
		x x 1 : 1 : -;
	endtable
endprimitive
`endif

`celldefine
module C3_X1 (Y, A, B, C);

	output Y;
	input A, B, C;

	glint_celem_c3_x1_iq storage (Y, A, B, C);

	specify
		(A +=> Y) = (0.187, 0.226);
		(B +=> Y) = (0.192, 0.230);
		(C +=> Y) = (0.192, 0.229);
	endspecify

endmodule
`endcelldefine
