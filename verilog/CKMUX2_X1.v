// CKMUX2_X1 hazard-free clock multiplexer
// Written by glint_celem.views.verilog from the Liberty library
// glint_celem_tt. Each specify delay is the cell_rise and cell_fall entry at
// an input slew of 0.0966 ns and a load of 0.0234 pF.

`timescale 1ns/1ps

`ifndef GLINT_CELEM_CKMUX2_X1_X_UDP
`define GLINT_CELEM_CKMUX2_X1_X_UDP
primitive glint_celem_ckmux2_x1_x (X, A0, A1, S);
	output X;
	input A0, A1, S;

	table
	//	A0 A1 S : X
		0 ? 0 : 0;
		1 ? 0 : 1;
		? 0 1 : 0;
		? 1 1 : 1;
		0 0 x : 0;
		1 1 x : 1;
	endtable
endprimitive
`endif

`celldefine
module CKMUX2_X1 (X, A0, A1, S);

	output X;
	input A0, A1, S;

	glint_celem_ckmux2_x1_x drive (X, A0, A1, S);

	specify
		(A0 +=> X) = (0.159, 0.167);
		(A1 +=> X) = (0.158, 0.177);
		(S => X) = (0.203, 0.216);
	endspecify

endmodule
`endcelldefine
