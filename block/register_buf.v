// Clock branch of the register bench with csl_buf_1 as the driver

module register_buf (
    input  wire CLK,
    input  wire D,
    input  wire RESET_B,
    output wire Q
);

    wire clock_in, clock;
    wire data, shifted;

    // Clock: a shaping csl_buf_1, then the driver of both CLK pins
    csl_buf_1 shape (.A(CLK), .X(clock_in));
    csl_buf_1 driver (.A(clock_in), .X(clock));

    // Data into the first flip-flop through csl_inv_1
    csl_inv_1 data_inverter (.A(D), .Y(data));

    // Shift register
    csl_dffr_1 first (.CLK(clock), .D(data), .RESET_B(RESET_B), .Q(shifted));
    csl_dffr_1 second (.CLK(clock), .D(shifted), .RESET_B(RESET_B), .Q(Q));

    // Load on the second flip-flop's Q
    csl_inv_1 load (.A(Q), .Y());

endmodule
