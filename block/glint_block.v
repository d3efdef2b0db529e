// Routed block of the glint_celem row cells

module glint_block (a, b, y, rn, z, u, clk, gate, w, s, v, join_a, join_b, join_c, joined);

	input  [6:0] a;
	input  [6:0] b;
	output [6:0] y;
	input  [6:0] rn;
	output [6:0] z;
	output [6:0] u;
	input  [6:0] clk;
	input  [6:0] gate;
	output [6:0] w;
	input  [6:0] s;
	output [6:0] v;
	input  [6:0] join_a;
	input  [6:0] join_b;
	input  [6:0] join_c;
	output [6:0] joined;

	wire [6:0] a_inv;
	wire [6:0] b_inv;
	wire [6:0] c;
	wire [6:0] rn_inv;
	wire [6:0] r;
	wire [6:0] q;
	wire [6:0] clk_inv;
	wire [6:0] gate_inv;
	wire [6:0] g;
	wire [6:0] s_inv;
	wire [6:0] m;
	wire [6:0] join_a_inv;
	wire [6:0] join_b_inv;
	wire [6:0] join_c_inv;
	wire [6:0] meet;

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

	// Drivers of the reset and clock-gate inputs
	sg13g2_inv_1 drive_rn_0 (.A(rn[0]), .Y(rn_inv[0]));
	sg13g2_inv_1 drive_rn_1 (.A(rn[1]), .Y(rn_inv[1]));
	sg13g2_inv_1 drive_rn_2 (.A(rn[2]), .Y(rn_inv[2]));
	sg13g2_inv_1 drive_rn_3 (.A(rn[3]), .Y(rn_inv[3]));
	sg13g2_inv_1 drive_rn_4 (.A(rn[4]), .Y(rn_inv[4]));
	sg13g2_inv_1 drive_rn_5 (.A(rn[5]), .Y(rn_inv[5]));
	sg13g2_inv_1 drive_rn_6 (.A(rn[6]), .Y(rn_inv[6]));

	sg13g2_inv_2 drive_clk_0 (.A(clk[0]), .Y(clk_inv[0]));
	sg13g2_inv_2 drive_clk_1 (.A(clk[1]), .Y(clk_inv[1]));
	sg13g2_inv_2 drive_clk_2 (.A(clk[2]), .Y(clk_inv[2]));
	sg13g2_inv_2 drive_clk_3 (.A(clk[3]), .Y(clk_inv[3]));
	sg13g2_inv_2 drive_clk_4 (.A(clk[4]), .Y(clk_inv[4]));
	sg13g2_inv_2 drive_clk_5 (.A(clk[5]), .Y(clk_inv[5]));
	sg13g2_inv_2 drive_clk_6 (.A(clk[6]), .Y(clk_inv[6]));

	sg13g2_inv_1 drive_gate_0 (.A(gate[0]), .Y(gate_inv[0]));
	sg13g2_inv_1 drive_gate_1 (.A(gate[1]), .Y(gate_inv[1]));
	sg13g2_inv_1 drive_gate_2 (.A(gate[2]), .Y(gate_inv[2]));
	sg13g2_inv_1 drive_gate_3 (.A(gate[3]), .Y(gate_inv[3]));
	sg13g2_inv_1 drive_gate_4 (.A(gate[4]), .Y(gate_inv[4]));
	sg13g2_inv_1 drive_gate_5 (.A(gate[5]), .Y(gate_inv[5]));
	sg13g2_inv_1 drive_gate_6 (.A(gate[6]), .Y(gate_inv[6]));

	// C-elements with reset, one for each Metal2 track offset
	C2R_X1 c2r_0 (.A(a_inv[0]), .B(b_inv[3]), .RN(rn_inv[0]), .Y(r[0]));
	C2R_X1 c2r_1 (.A(a_inv[1]), .B(b_inv[4]), .RN(rn_inv[1]), .Y(r[1]));
	C2R_X1 c2r_2 (.A(a_inv[2]), .B(b_inv[5]), .RN(rn_inv[2]), .Y(r[2]));
	C2R_X1 c2r_3 (.A(a_inv[3]), .B(b_inv[6]), .RN(rn_inv[3]), .Y(r[3]));
	C2R_X1 c2r_4 (.A(a_inv[4]), .B(b_inv[0]), .RN(rn_inv[4]), .Y(r[4]));
	C2R_X1 c2r_5 (.A(a_inv[5]), .B(b_inv[1]), .RN(rn_inv[5]), .Y(r[5]));
	C2R_X1 c2r_6 (.A(a_inv[6]), .B(b_inv[2]), .RN(rn_inv[6]), .Y(r[6]));

	// C-elements with reset and a double-strength output, one for each Metal2 track offset
	C2R_X2 c2r2_0 (.A(b_inv[0]), .B(a_inv[2]), .RN(rn_inv[1]), .Y(q[0]));
	C2R_X2 c2r2_1 (.A(b_inv[1]), .B(a_inv[3]), .RN(rn_inv[2]), .Y(q[1]));
	C2R_X2 c2r2_2 (.A(b_inv[2]), .B(a_inv[4]), .RN(rn_inv[3]), .Y(q[2]));
	C2R_X2 c2r2_3 (.A(b_inv[3]), .B(a_inv[5]), .RN(rn_inv[4]), .Y(q[3]));
	C2R_X2 c2r2_4 (.A(b_inv[4]), .B(a_inv[6]), .RN(rn_inv[5]), .Y(q[4]));
	C2R_X2 c2r2_5 (.A(b_inv[5]), .B(a_inv[0]), .RN(rn_inv[6]), .Y(q[5]));
	C2R_X2 c2r2_6 (.A(b_inv[6]), .B(a_inv[1]), .RN(rn_inv[0]), .Y(q[6]));

	// Clock gates, one for each Metal2 track offset
	CKG_X1 ckg_0 (.CLK(clk_inv[0]), .GATE(gate_inv[0]), .GCLK(g[0]));
	CKG_X1 ckg_1 (.CLK(clk_inv[1]), .GATE(gate_inv[1]), .GCLK(g[1]));
	CKG_X1 ckg_2 (.CLK(clk_inv[2]), .GATE(gate_inv[2]), .GCLK(g[2]));
	CKG_X1 ckg_3 (.CLK(clk_inv[3]), .GATE(gate_inv[3]), .GCLK(g[3]));
	CKG_X1 ckg_4 (.CLK(clk_inv[4]), .GATE(gate_inv[4]), .GCLK(g[4]));
	CKG_X1 ckg_5 (.CLK(clk_inv[5]), .GATE(gate_inv[5]), .GCLK(g[5]));
	CKG_X1 ckg_6 (.CLK(clk_inv[6]), .GATE(gate_inv[6]), .GCLK(g[6]));

	// Loads of the reset C-elements and the clock gates
	sg13g2_nor2_1 load_r_0 (.A(r[0]), .B(c[0]), .Y(z[0]));
	sg13g2_nor2_1 load_r_1 (.A(r[1]), .B(c[1]), .Y(z[1]));
	sg13g2_nor2_1 load_r_2 (.A(r[2]), .B(c[2]), .Y(z[2]));
	sg13g2_nor2_1 load_r_3 (.A(r[3]), .B(c[3]), .Y(z[3]));
	sg13g2_nor2_1 load_r_4 (.A(r[4]), .B(c[4]), .Y(z[4]));
	sg13g2_nor2_1 load_r_5 (.A(r[5]), .B(c[5]), .Y(z[5]));
	sg13g2_nor2_1 load_r_6 (.A(r[6]), .B(c[6]), .Y(z[6]));
	sg13g2_nand2_1 load_q_0 (.A(q[0]), .B(r[0]), .Y(u[0]));
	sg13g2_nand2_1 load_q_1 (.A(q[1]), .B(r[1]), .Y(u[1]));
	sg13g2_nand2_1 load_q_2 (.A(q[2]), .B(r[2]), .Y(u[2]));
	sg13g2_nand2_1 load_q_3 (.A(q[3]), .B(r[3]), .Y(u[3]));
	sg13g2_nand2_1 load_q_4 (.A(q[4]), .B(r[4]), .Y(u[4]));
	sg13g2_nand2_1 load_q_5 (.A(q[5]), .B(r[5]), .Y(u[5]));
	sg13g2_nand2_1 load_q_6 (.A(q[6]), .B(r[6]), .Y(u[6]));
	sg13g2_inv_1 load_g_0 (.A(g[0]), .Y(w[0]));
	sg13g2_inv_1 load_g_1 (.A(g[1]), .Y(w[1]));
	sg13g2_inv_1 load_g_2 (.A(g[2]), .Y(w[2]));
	sg13g2_inv_1 load_g_3 (.A(g[3]), .Y(w[3]));
	sg13g2_inv_1 load_g_4 (.A(g[4]), .Y(w[4]));
	sg13g2_inv_1 load_g_5 (.A(g[5]), .Y(w[5]));
	sg13g2_inv_1 load_g_6 (.A(g[6]), .Y(w[6]));

	// Drivers of the clock multiplexer selects
	sg13g2_inv_1 drive_s_0 (.A(s[0]), .Y(s_inv[0]));
	sg13g2_inv_1 drive_s_1 (.A(s[1]), .Y(s_inv[1]));
	sg13g2_inv_1 drive_s_2 (.A(s[2]), .Y(s_inv[2]));
	sg13g2_inv_1 drive_s_3 (.A(s[3]), .Y(s_inv[3]));
	sg13g2_inv_1 drive_s_4 (.A(s[4]), .Y(s_inv[4]));
	sg13g2_inv_1 drive_s_5 (.A(s[5]), .Y(s_inv[5]));
	sg13g2_inv_1 drive_s_6 (.A(s[6]), .Y(s_inv[6]));

	// Clock multiplexers between neighbouring clocks, one for each Metal2 track offset
	CKMUX2_X1 ckmux2_0 (.A0(clk_inv[0]), .A1(clk_inv[1]), .S(s_inv[0]), .X(m[0]));
	CKMUX2_X1 ckmux2_1 (.A0(clk_inv[1]), .A1(clk_inv[2]), .S(s_inv[1]), .X(m[1]));
	CKMUX2_X1 ckmux2_2 (.A0(clk_inv[2]), .A1(clk_inv[3]), .S(s_inv[2]), .X(m[2]));
	CKMUX2_X1 ckmux2_3 (.A0(clk_inv[3]), .A1(clk_inv[4]), .S(s_inv[3]), .X(m[3]));
	CKMUX2_X1 ckmux2_4 (.A0(clk_inv[4]), .A1(clk_inv[5]), .S(s_inv[4]), .X(m[4]));
	CKMUX2_X1 ckmux2_5 (.A0(clk_inv[5]), .A1(clk_inv[6]), .S(s_inv[5]), .X(m[5]));
	CKMUX2_X1 ckmux2_6 (.A0(clk_inv[6]), .A1(clk_inv[0]), .S(s_inv[6]), .X(m[6]));

	// Loads of the clock multiplexers
	sg13g2_inv_1 load_m_0 (.A(m[0]), .Y(v[0]));
	sg13g2_inv_1 load_m_1 (.A(m[1]), .Y(v[1]));
	sg13g2_inv_1 load_m_2 (.A(m[2]), .Y(v[2]));
	sg13g2_inv_1 load_m_3 (.A(m[3]), .Y(v[3]));
	sg13g2_inv_1 load_m_4 (.A(m[4]), .Y(v[4]));
	sg13g2_inv_1 load_m_5 (.A(m[5]), .Y(v[5]));
	sg13g2_inv_1 load_m_6 (.A(m[6]), .Y(v[6]));

	// Drivers of the three-input C-elements
	sg13g2_inv_1 drive_join_a_0 (.A(join_a[0]), .Y(join_a_inv[0]));
	sg13g2_inv_1 drive_join_a_1 (.A(join_a[1]), .Y(join_a_inv[1]));
	sg13g2_inv_1 drive_join_a_2 (.A(join_a[2]), .Y(join_a_inv[2]));
	sg13g2_inv_1 drive_join_a_3 (.A(join_a[3]), .Y(join_a_inv[3]));
	sg13g2_inv_1 drive_join_a_4 (.A(join_a[4]), .Y(join_a_inv[4]));
	sg13g2_inv_1 drive_join_a_5 (.A(join_a[5]), .Y(join_a_inv[5]));
	sg13g2_inv_1 drive_join_a_6 (.A(join_a[6]), .Y(join_a_inv[6]));

	sg13g2_inv_2 drive_join_b_0 (.A(join_b[0]), .Y(join_b_inv[0]));
	sg13g2_inv_2 drive_join_b_1 (.A(join_b[1]), .Y(join_b_inv[1]));
	sg13g2_inv_2 drive_join_b_2 (.A(join_b[2]), .Y(join_b_inv[2]));
	sg13g2_inv_2 drive_join_b_3 (.A(join_b[3]), .Y(join_b_inv[3]));
	sg13g2_inv_2 drive_join_b_4 (.A(join_b[4]), .Y(join_b_inv[4]));
	sg13g2_inv_2 drive_join_b_5 (.A(join_b[5]), .Y(join_b_inv[5]));
	sg13g2_inv_2 drive_join_b_6 (.A(join_b[6]), .Y(join_b_inv[6]));

	sg13g2_inv_1 drive_join_c_0 (.A(join_c[0]), .Y(join_c_inv[0]));
	sg13g2_inv_1 drive_join_c_1 (.A(join_c[1]), .Y(join_c_inv[1]));
	sg13g2_inv_1 drive_join_c_2 (.A(join_c[2]), .Y(join_c_inv[2]));
	sg13g2_inv_1 drive_join_c_3 (.A(join_c[3]), .Y(join_c_inv[3]));
	sg13g2_inv_1 drive_join_c_4 (.A(join_c[4]), .Y(join_c_inv[4]));
	sg13g2_inv_1 drive_join_c_5 (.A(join_c[5]), .Y(join_c_inv[5]));
	sg13g2_inv_1 drive_join_c_6 (.A(join_c[6]), .Y(join_c_inv[6]));

	// Three-input C-elements, one for each Metal2 track offset
	C3_X1 c3_0 (.A(join_a_inv[0]), .B(join_b_inv[0]), .C(join_c_inv[0]), .Y(meet[0]));
	C3_X1 c3_1 (.A(join_a_inv[1]), .B(join_b_inv[1]), .C(join_c_inv[1]), .Y(meet[1]));
	C3_X1 c3_2 (.A(join_a_inv[2]), .B(join_b_inv[2]), .C(join_c_inv[2]), .Y(meet[2]));
	C3_X1 c3_3 (.A(join_a_inv[3]), .B(join_b_inv[3]), .C(join_c_inv[3]), .Y(meet[3]));
	C3_X1 c3_4 (.A(join_a_inv[4]), .B(join_b_inv[4]), .C(join_c_inv[4]), .Y(meet[4]));
	C3_X1 c3_5 (.A(join_a_inv[5]), .B(join_b_inv[5]), .C(join_c_inv[5]), .Y(meet[5]));
	C3_X1 c3_6 (.A(join_a_inv[6]), .B(join_b_inv[6]), .C(join_c_inv[6]), .Y(meet[6]));

	// Loads of the three-input C-elements
	sg13g2_inv_1 load_meet_0 (.A(meet[0]), .Y(joined[0]));
	sg13g2_inv_1 load_meet_1 (.A(meet[1]), .Y(joined[1]));
	sg13g2_inv_1 load_meet_2 (.A(meet[2]), .Y(joined[2]));
	sg13g2_inv_1 load_meet_3 (.A(meet[3]), .Y(joined[3]));
	sg13g2_inv_1 load_meet_4 (.A(meet[4]), .Y(joined[4]));
	sg13g2_inv_1 load_meet_5 (.A(meet[5]), .Y(joined[5]));
	sg13g2_inv_1 load_meet_6 (.A(meet[6]), .Y(joined[6]));

endmodule
