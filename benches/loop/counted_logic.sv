// Loop logic for the loop bench's d_cosim, with a count of the rising edges of its clock
`timescale 1ps/1ps

module counted_logic #(
    parameter int INPUTS        = 2,
    parameter int BAND          = 16,
    parameter int FINE          = 512,
    parameter int FINE_FRACTION = 0,
    parameter int RATIO         = 28,
    parameter int RELEASE       = 2,
    parameter int START_GEAR    = 5,
    parameter int OUTPUT_DELAY  = 17  // with d_cosim's 3 ps (LOGIC_DELAY in run.py), 20 ps from clock to codes
) (
    input  logic [INPUTS-1:0] in,
    output logic [26:0]       out_upper,
    output logic [26:0]       out_lower,
    output logic [7:0]        clocks
);

    loop_cosim #(
        .BAND          (BAND),
        .FINE          (FINE),
        .FINE_FRACTION (FINE_FRACTION),
        .RATIO         (RATIO),
        .RELEASE       (RELEASE),
        .START_GEAR    (START_GEAR),
        .OUTPUT_DELAY  (OUTPUT_DELAY)
    ) logic_top (
        .in,
        .out_upper,
        .out_lower
    );

    // Counted exactly as the logic sees its clock: 0 to x and x to 1 are two rising edges.
    initial clocks = '0;

    always @(posedge in[INPUTS-1])
        clocks <= clocks + 8'd1;

endmodule
