// C2R_X1 Muller C-element with active-low reset
// Written by glint_celem.views.verilog from the Liberty library
// glint_celem_tt. Each specify delay is the cell_rise and cell_fall entry at
// an input slew of 0.0966 ns and a load of 0.0234 pF.

`timescale 1ns/1ps

`ifndef GLINT_CELEM_C2R_X1_IQ_UDP
`define GLINT_CELEM_C2R_X1_IQ_UDP
primitive glint_celem_c2r_x1_iq (IQ, A, B, RN);
	output IQ;
	reg IQ;
	input A, B, RN;

	table
	//	A B RN : IQ : IQ+
		0 0 1 : ? : 0;
		0 1 1 : ? : -;
		1 0 1 : ? : -;
		1 1 1 : ? : 1;
		? ? 0 : ? : 0;
		0 0 x : ? : 0;
		0 1 x : 0 : -;
		0 x 1 : 0 : -;
		1 0 x : 0 : -;
		1 x 1 : 1 : -;
		x 0 1 : 0 : -;
		x 1 1 : 1 : -;
		0 x x : 0 : -;
		x 0 x : 0 : -;
	endtable
endprimitive
`endif

`celldefine
module C2R_X1 (Y, A, B, RN);

	output Y;
	input A, B, RN;

	glint_celem_c2r_x1_iq storage (Y, A, B, RN);

	specify
		(A +=> Y) = (0.228, 0.220);
		(B +=> Y) = (0.229, 0.222);
		(RN +=> Y) = (0.241, 0.152);
	endspecify

endmodule
`endcelldefine
