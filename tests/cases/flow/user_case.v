// Case: a user's design with a hand-placed C-element and a registered 4-bit data multiplexer
module user_case (input clk, input a, input b, input s, input [3:0] d0, input [3:0] d1,
                  output y, output reg [3:0] q);
	C2_X1 join_ab (.A(a), .B(b), .Y(y));
	always @(posedge clk) q <= s ? d1 : d0;
endmodule
