# Faulty netlists, each the block netlist with one line changed: name, line, changed line
unknown_cell {    csl_inv_1 c2_inv (.A(c2_n), .Y(c2));} {    csl_inv_9 c2_inv (.A(c2_n), .Y(c2));}
open_input {    csl_nand2_1 x1_out (.A(x1_a), .B(x1_b), .Y(d1));} {    csl_nand2_1 x1_out (.A(x1_a), .Y(d1));}
garbled {    csl_inv_1 c2_inv (.A(c2_n), .Y(c2));} {    csl_inv_1 c2_inv (.A(c2_n), .Y(c2)}
two_drivers {    csl_inv_1 c3_inv (.A(c3_n), .Y(c3));} {    csl_inv_1 c3_inv (.A(c3_n), .Y(c2));}
empty_input {    csl_buf_1 clock_buffer_low (.A(CLK), .X(clock_low));} {    csl_buf_1 clock_buffer_low (.A(), .X(clock_low));}
unknown_pin {    csl_inv_2 c1_inv (.A(c1_n), .Y(c1));} {    csl_inv_2 c1_inv (.A(c1_n), .Z(c1));}
