// Case: 4-bit data multiplexer for the dont_use test
module mux_case (input [3:0] a, input [3:0] b, input s, output [3:0] y);
	assign y = s ? b : a;
endmodule
