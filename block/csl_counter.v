// 4-bit counter with a count enable register and a registered carry out,
// hand-mapped (the scan-chained counter once the Liberty exists)

module csl_counter (
    input  wire       CLK,
    input  wire       RESET_B,
    input  wire       IREF,
    output wire [3:0] Q,
    output wire       CARRY_B
);

    wire d0, d1, d2, d3;
    wire enable, enable_d;
    wire clock_low, clock_high, clock_flags;
    wire c1, c2, c3;
    wire c1_n, c2_n, c3_n;
    wire x0_a, x0_b;
    wire x1_a, x1_b;
    wire x2_a, x2_b;
    wire x3_a, x3_b;
    wire carry3_n;

    // Bias for every stage's VBP
    csl_bias bias (.IREF(IREF));

    // Count enable register: set while RESET_B is low, then it loads its D,
    // which csl_tie holds high, so the count runs from the first edge
    csl_tie enable_tie (.HI(enable_d), .LO());
    csl_dffs_1 enable_reg (.CLK(clock_flags), .D(enable_d), .SET_B(RESET_B), .Q(enable));

    // Clock tree: each buffer drives two CLK pins
    csl_buf_1 clock_buffer_low (.A(CLK), .X(clock_low));
    csl_buf_1 clock_buffer_high (.A(CLK), .X(clock_high));
    csl_buf_1 clock_buffer_flags (.A(CLK), .X(clock_flags));

    // Bit 0: Q0 ^ enable
    csl_nand2_1 x0_and (.A(Q[0]), .B(enable), .Y(c1_n));
    csl_nand2_1 x0_left (.A(Q[0]), .B(c1_n), .Y(x0_a));
    csl_nand2_1 x0_right (.A(enable), .B(c1_n), .Y(x0_b));
    csl_nand2_1 x0_out (.A(x0_a), .B(x0_b), .Y(d0));

    // Carry into bit 1, which loads two nand2 inputs of two fingers each
    csl_inv_2 c1_inv (.A(c1_n), .Y(c1));

    // Bit 1: Q1 ^ (Q0 & enable)
    csl_nand2_1 x1_and (.A(c1), .B(Q[1]), .Y(c2_n));
    csl_nand2_1 x1_left (.A(c1), .B(c2_n), .Y(x1_a));
    csl_nand2_1 x1_right (.A(Q[1]), .B(c2_n), .Y(x1_b));
    csl_nand2_1 x1_out (.A(x1_a), .B(x1_b), .Y(d1));

    // Bit 2: Q2 ^ (Q1 & Q0 & enable)
    csl_inv_1 c2_inv (.A(c2_n), .Y(c2));
    csl_nand2_1 x2_and (.A(c2), .B(Q[2]), .Y(c3_n));
    csl_nand2_1 x2_left (.A(c2), .B(c3_n), .Y(x2_a));
    csl_nand2_1 x2_right (.A(Q[2]), .B(c3_n), .Y(x2_b));
    csl_nand2_1 x2_out (.A(x2_a), .B(x2_b), .Y(d2));

    // Bit 3: Q3 ^ (Q2 & Q1 & Q0 & enable)
    csl_inv_1 c3_inv (.A(c3_n), .Y(c3));
    csl_nand2_1 x3_and (.A(c3), .B(Q[3]), .Y(carry3_n));
    csl_nand2_1 x3_left (.A(c3), .B(carry3_n), .Y(x3_a));
    csl_nand2_1 x3_right (.A(Q[3]), .B(carry3_n), .Y(x3_b));
    csl_nand2_1 x3_out (.A(x3_a), .B(x3_b), .Y(d3));

    // State
    csl_dffr_1 count0 (.CLK(clock_low), .D(d0), .RESET_B(RESET_B), .Q(Q[0]));
    csl_dffr_1 count1 (.CLK(clock_low), .D(d1), .RESET_B(RESET_B), .Q(Q[1]));
    csl_dffr_1 count2 (.CLK(clock_high), .D(d2), .RESET_B(RESET_B), .Q(Q[2]));
    csl_dffr_1 count3 (.CLK(clock_high), .D(d3), .RESET_B(RESET_B), .Q(Q[3]));

    // Carry out, registered: low for the cycle after the count reached 15;
    // with the enable low it keeps its level
    csl_edff_1 carry_reg (.CLK(clock_flags), .D(carry3_n), .DE(enable), .Q(CARRY_B));

endmodule
