// C2_X1 Muller C-element
// Written by glint_celem.views.verilog from the Liberty library
// glint_celem_tt. Each specify delay is the cell_rise and cell_fall entry at
// an input slew of 0.0966 ns and a load of 0.0234 pF.

`timescale 1ns/1ps

`ifndef GLINT_CELEM_C2_X1_IQ_UDP
`define GLINT_CELEM_C2_X1_IQ_UDP
primitive glint_celem_c2_x1_iq (IQ, A, B);
	output IQ;
	reg IQ;
	input A, B;

	table
	//	A B : IQ : IQ+
		0 0 : ? : 0;
		0 1 : ? : -;
		1 0 : ? : -;
		1 1 : ? : 1;
		0 x : 0 : -;
		1 x : 1 : -;
		x 0 : 0 : -;
		x 1 : 1 : -;
	endtable
endprimitive
`endif

`celldefine
module C2_X1 (Y, A, B);

	output Y;
	input A, B;

	glint_celem_c2_x1_iq storage (Y, A, B);

	specify
		(A +=> Y) = (0.164, 0.244);
		(B +=> Y) = (0.163, 0.237);
	endspecify

endmodule
`endcelldefine
