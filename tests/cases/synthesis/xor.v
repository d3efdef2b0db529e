// Two-input XOR for the Yosys and ABC mapping test
module xor_case (input a, input b, output y);
	assign y = a ^ b;
endmodule
