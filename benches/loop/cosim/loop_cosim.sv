// Loop logic for d_cosim: make -f benches/loop/cosim/Makefile (parameters BAND FINE FINE_FRACTION RATIO RELEASE START_GEAR), .model ... d_cosim simulation="ivlng" delay=1p
// Nodes MSB first: in [ref_logic early pout]; out [band4..0 fine_t14..0 fine_b5..0 a1 a0 b3..0 sync lock lol gear2..0 fine9..0 tracking run_length4..0]
`timescale 1ps/1ps

module loop_cosim #(
    parameter int BAND          = 16,
    parameter int FINE          = 512,
    parameter int FINE_FRACTION = 0,
    parameter int RATIO         = 28,
    parameter int RELEASE       = 2,
    parameter int START_GEAR    = 5,
    parameter int OUTPUT_DELAY  = 19,
    parameter int RESET_HOLD    = 1000
) (
    input  logic [2:0]  in,
    output logic [26:0] out_upper,
    output logic [26:0] out_lower
);

    logic clk, early, pout;
    assign {clk, early, pout} = in;

    // Power-on reset, released on the first falling clock edge after a rising one. It ignores the
    // first RESET_HOLD ps, where the analog front end settles from the deck's initial conditions and
    // its clock can glitch. The logic's own synchroniser adds two clock edges, which the bias wait
    // of the strapped start absorbs, so sync falls on the same edge as before.
    logic rst_n;

    initial begin
        rst_n = 1'b0;
        #(RESET_HOLD);
        @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
    end

    logic [4:0]  band;
    logic [14:0] fine_t;
    logic [5:0]  fine_b;
    logic [1:0]  a;
    logic [3:0]  b;
    logic        sync, lock, lol;
    logic [2:0]  gear;
    logic [9:0]  fine;
    logic [15:0] reg_read_data;
    logic        dco_en, cal_done, cal_fail, ratio_err, busy;
    logic [3:0]  state;

    tileclock_logic #(
        .RESET_ENABLE        (1'b1),
        .RESET_OVERRIDE      (1'b1),
        .RESET_BAND          (BAND),
        .RESET_FINE          (FINE),
        .RESET_FINE_FRACTION (FINE_FRACTION),
        .RESET_RATIO         (RATIO),
        .RESET_START_GEAR    (START_GEAR),
        .RESET_BIAS_WAIT     (RELEASE)
    ) logic_core (
        .clk,
        .pout,
        .rst_n,
        .early,
        .reg_write      (1'b0),
        .reg_address    (4'd0),
        .reg_write_data (16'd0),
        .reg_read_data,
        .dco_en,
        .band,
        .fine_t,
        .fine_b,
        .a,
        .b,
        .sync,
        .lock,
        .lol,
        .cal_done,
        .cal_fail,
        .ratio_err,
        .busy,
        .gear,
        .fine,
        .state
    );

    logic [53:0] now;
    assign now = {band, fine_t, fine_b, a, b, sync, lock, lol, gear, fine, logic_core.tracking, logic_core.run_length};

    // ngspice's Icarus shim carries at most 32 bits a port, so the output vector
    // is split in two ports; d_cosim lists their nodes one after the other.
    // The values at time 0 go out at once, so the deck starts from the presets.
    always @(now) begin
        if ($time == 0)
            {out_upper, out_lower} = now;
        else
            {out_upper, out_lower} <= #(OUTPUT_DELAY) now;
    end

endmodule
