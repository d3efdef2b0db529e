// CKMUX2_X1 glitch-free clock multiplexer
// Written by glint_celem.views.verilog from the Liberty library
// glint_celem_tt. Each specify delay is the cell_rise and cell_fall entry at
// an input slew of 0.0966 ns and a load of 0.0234 pF. Each setup and hold
// limit is the larger of the rise_constraint and fall_constraint entries at a
// constrained and a related slew of 0.0186 ns. Each pulse width limit is the
// min_pulse_width rise_constraint entry for a high pulse and fall_constraint
// entry for a low pulse at a constrained slew of 0.0186 ns.

`timescale 1ns/1ps

`ifndef GLINT_CELEM_CKMUX2_X1_EN0_UDP
`define GLINT_CELEM_CKMUX2_X1_EN0_UDP
primitive glint_celem_ckmux2_x1_en0 (EN0, A0, S, EN1);
	output EN0;
	reg EN0;
	input A0, S, EN1;
	initial EN0 = 1'b0;

	table
	//	A0 S EN1 : EN0 : EN0+
		(10) 0 0 : ? : 1;
		(10) 1 0 : ? : 0;
		(10) ? 1 : ? : 0;
		(1x) 0 0 : 1 : -;
		(1x) 1 0 : 0 : -;
		(1x) ? 1 : 0 : -;
		(x0) ? ? : ? : -;
		? * ? : ? : -;
		? ? * : ? : -;
		p ? ? : ? : -;
		(10) 1 x : ? : 0;
		(1x) 1 x : 0 : -;
	endtable
endprimitive
`endif

`ifndef GLINT_CELEM_CKMUX2_X1_EN1_UDP
`define GLINT_CELEM_CKMUX2_X1_EN1_UDP
primitive glint_celem_ckmux2_x1_en1 (EN1, A1, S, EN0);
	output EN1;
	reg EN1;
	input A1, S, EN0;
	initial EN1 = 1'b0;

	table
	//	A1 S EN0 : EN1 : EN1+
		(10) 0 0 : ? : 0;
		(10) 1 0 : ? : 1;
		(10) ? 1 : ? : 0;
		(1x) 0 0 : 0 : -;
		(1x) 1 0 : 1 : -;
		(1x) ? 1 : 0 : -;
		(x0) ? ? : ? : -;
		? * ? : ? : -;
		? ? * : ? : -;
		p ? ? : ? : -;
		(10) 0 x : ? : 0;
		(1x) 0 x : 0 : -;
	endtable
endprimitive
`endif

`ifndef GLINT_CELEM_CKMUX2_X1_X_UDP
`define GLINT_CELEM_CKMUX2_X1_X_UDP
primitive glint_celem_ckmux2_x1_x (X, A0, A1, EN0, EN1);
	output X;
	input A0, A1, EN0, EN1;

	table
	//	A0 A1 EN0 EN1 : X
		0 0 1 1 : 0;
		0 ? 1 0 : 0;
		1 0 1 1 : 1;
		1 ? 1 0 : 1;
		? 0 0 1 : 0;
		? 1 ? 1 : 1;
		? ? 0 0 : 0;
		0 0 1 x : 0;
		0 0 x 1 : 0;
		0 ? x 0 : 0;
		1 ? 1 x : 1;
		1 x 1 1 : 1;
		? 0 0 x : 0;
		0 0 x x : 0;
	endtable
endprimitive
`endif

`celldefine
module CKMUX2_X1 (X, A0, A1, S);

	output X;
	input A0, A1, S;

	wire EN0, EN1;

	glint_celem_ckmux2_x1_en0 storage_en0 (EN0, A0, S, EN1);
	glint_celem_ckmux2_x1_en1 storage_en1 (EN1, A1, S, EN0);
	glint_celem_ckmux2_x1_x drive (X, A0, A1, EN0, EN1);

	specify
		(A0 +=> X) = (0.144, 0.148);
		(A1 +=> X) = (0.147, 0.150);
		$setuphold(negedge A0, S, 0.173, -0.044);
		$setuphold(negedge A1, S, 0.274, -0.093);
		$width(posedge A0, 0.187);
		$width(negedge A0, 0.146);
		$width(posedge A1, 0.186);
		$width(negedge A1, 0.146);
	endspecify

endmodule
`endcelldefine
