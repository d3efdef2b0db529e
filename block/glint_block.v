// Routed block of the glint_celem row cells

module glint_block (a, b, y);

	input  [6:0] a;
	input  [6:0] b;
	output [6:0] y;

	wire [6:0] a_inv;
	wire [6:0] b_inv;
	wire [6:0] c;

	// Drivers
	// Drive the row cells with inverters, since timing-driven placement removes buffers.
	sg13g2_inv_1 drive_a_0 (.A(a[0]), .Y(a_inv[0]));
	sg13g2_inv_1 drive_a_1 (.A(a[1]), .Y(a_inv[1]));
	sg13g2_inv_1 drive_a_2 (.A(a[2]), .Y(a_inv[2]));
	sg13g2_inv_1 drive_a_3 (.A(a[3]), .Y(a_inv[3]));
	sg13g2_inv_1 drive_a_4 (.A(a[4]), .Y(a_inv[4]));
	sg13g2_inv_1 drive_a_5 (.A(a[5]), .Y(a_inv[5]));
	sg13g2_inv_1 drive_a_6 (.A(a[6]), .Y(a_inv[6]));

	sg13g2_inv_2 drive_b_0 (.A(b[0]), .Y(b_inv[0]));
	sg13g2_inv_2 drive_b_1 (.A(b[1]), .Y(b_inv[1]));
	sg13g2_inv_2 drive_b_2 (.A(b[2]), .Y(b_inv[2]));
	sg13g2_inv_2 drive_b_3 (.A(b[3]), .Y(b_inv[3]));
	sg13g2_inv_2 drive_b_4 (.A(b[4]), .Y(b_inv[4]));
	sg13g2_inv_2 drive_b_5 (.A(b[5]), .Y(b_inv[5]));
	sg13g2_inv_2 drive_b_6 (.A(b[6]), .Y(b_inv[6]));

	// C-elements, one for each Metal2 track offset
	C2_X1 c2_0 (.A(a_inv[0]), .B(b_inv[0]), .Y(c[0]));
	C2_X1 c2_1 (.A(a_inv[1]), .B(b_inv[1]), .Y(c[1]));
	C2_X1 c2_2 (.A(a_inv[2]), .B(b_inv[2]), .Y(c[2]));
	C2_X1 c2_3 (.A(a_inv[3]), .B(b_inv[3]), .Y(c[3]));
	C2_X1 c2_4 (.A(a_inv[4]), .B(b_inv[4]), .Y(c[4]));
	C2_X1 c2_5 (.A(a_inv[5]), .B(b_inv[5]), .Y(c[5]));
	C2_X1 c2_6 (.A(a_inv[6]), .B(b_inv[6]), .Y(c[6]));

	// Loads, each output shared with the next C-element
	sg13g2_nand2_1 load_0 (.A(c[0]), .B(c[1]), .Y(y[0]));
	sg13g2_nand2_1 load_1 (.A(c[1]), .B(c[2]), .Y(y[1]));
	sg13g2_nand2_1 load_2 (.A(c[2]), .B(c[3]), .Y(y[2]));
	sg13g2_nand2_1 load_3 (.A(c[3]), .B(c[4]), .Y(y[3]));
	sg13g2_nand2_1 load_4 (.A(c[4]), .B(c[5]), .Y(y[4]));
	sg13g2_nand2_1 load_5 (.A(c[5]), .B(c[6]), .Y(y[5]));
	sg13g2_nand2_1 load_6 (.A(c[6]), .B(c[0]), .Y(y[6]));

endmodule
