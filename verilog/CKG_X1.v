// CKG_X1 latch-based clock gate
// Written by glint_celem.views.verilog from the Liberty library
// glint_celem_tt. Each specify delay is the cell_rise and cell_fall entry at
// an input slew of 0.0966 ns and a load of 0.0234 pF. Each setup and hold
// limit is the larger of the rise_constraint and fall_constraint entries at a
// constrained and a related slew of 0.0186 ns. Each pulse width limit is the
// min_pulse_width rise_constraint entry for a high pulse and fall_constraint
// entry for a low pulse at a constrained slew of 0.0186 ns.

`timescale 1ns/1ps

`ifndef GLINT_CELEM_CKG_X1_IQ_UDP
`define GLINT_CELEM_CKG_X1_IQ_UDP
primitive glint_celem_ckg_x1_iq (IQ, CLK, GATE);
	output IQ;
	reg IQ;
	input CLK, GATE;

	table
	//	CLK GATE : IQ : IQ+
		0 0 : ? : 0;
		0 1 : ? : 1;
		1 ? : ? : -;
		x 0 : 0 : -;
		x 1 : 1 : -;
	endtable
endprimitive
`endif

`ifndef GLINT_CELEM_CKG_X1_GCLK_UDP
`define GLINT_CELEM_CKG_X1_GCLK_UDP
primitive glint_celem_ckg_x1_gclk (GCLK, CLK, IQ);
	output GCLK;
	input CLK, IQ;

	table
	//	CLK IQ : GCLK
		0 1 : 0;
		1 1 : 1;
		? 0 : 0;
		0 x : 0;
	endtable
endprimitive
`endif

`celldefine
module CKG_X1 (GCLK, CLK, GATE);

	output GCLK;
	input CLK, GATE;

	wire IQ;

	glint_celem_ckg_x1_iq storage (IQ, CLK, GATE);
	glint_celem_ckg_x1_gclk drive (GCLK, CLK, IQ);

	specify
		(CLK +=> GCLK) = (0.144, 0.128);
		$setuphold(posedge CLK, GATE, 0.060, 0.009);
		$width(posedge CLK, 0.071);
		$width(negedge CLK, 0.146);
	endspecify

endmodule
`endcelldefine
