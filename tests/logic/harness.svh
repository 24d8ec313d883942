// Shared by the unit benches: the logic under test with the override straps, its
// clocks, register access and the check tasks

localparam int HALF = 2000;

logic        clk = 1'b0;
logic        pout = 1'b0;
logic        rst_n;
initial rst_n = 1'b0;
logic        early = 1'b0;

// Start settings, programmed through the registers by restart()
logic [4:0]  band_preset = 5'd16;
logic [9:0]  fine_preset = 10'd512;
logic [7:0]  fine_preset_fraction = 8'd0;
logic [5:0]  ratio = 6'd28;
logic [7:0]  release_cycles = 8'd2;
logic [2:0]  start_gear = 3'd5;
logic [8:0]  kcal_preset = 9'd0;  // written before the release unless 0

logic        reg_write = 1'b0;
logic [3:0]  reg_address = '0;
logic [15:0] reg_write_data = '0;
logic [15:0] reg_read_data;

logic        dco_en, sync, lock, lol, cal_done, cal_fail, ratio_err, busy;
logic [4:0]  band;
logic [14:0] fine_t;
logic [5:0]  fine_b;
logic [1:0]  a;
logic [3:0]  b;
logic [2:0]  gear;
logic [9:0]  fine;
logic [3:0]  state;

tileclock_logic #(
    .RESET_ENABLE     (1'b1),
    .RESET_OVERRIDE   (1'b1),
    .RESET_START_GEAR (5),
    .RESET_BIAS_WAIT  (2)
) dut (.*);

logic       tracking;
logic [4:0] run_length;
assign tracking   = dut.tracking;
assign run_length = dut.run_length;

always #(HALF) clk = ~clk;

// pout as the divider makes it in lock: B periods a reference cycle
real pout_half = HALF / 7.0;
always begin
    #(pout_half);
    pout = ~pout;
end

`include "checks.svh"
`include "access.svh"

// Reset, program the start settings under override, start again and leave the
// bias wait running (release_cycles cycles); sync falls at its end
task automatic program_start;
    rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    write_register(4'h0, 16'h0008);
    write_register(4'h5, {4'h0, 4'h2, 4'h7, 1'b0, start_gear});
    write_register(4'h1, {10'd0, ratio});
    write_register(4'h3, {11'd0, band_preset});
    write_register(4'h4, {6'd0, fine_preset});
    if (kcal_preset != 9'd0)
        write_register(4'h8, {7'd0, kcal_preset});
    @(posedge clk);
    @(negedge clk);
    // The register holds no fraction, so the bench puts it into the integrator
    force dut.filter.integrator_fine = {fine_preset, fine_preset_fraction, 4'd0};
    #1;
    release dut.filter.integrator_fine;
    write_register(4'h0, {release_cycles, 8'b0000_1011});
endtask

// Then wait until the logic takes decisions: the next call of decide() feeds the
// first decision that the loop uses
task automatic restart;
    pout_half = 1.0 * HALF / ratio[5:2];
    program_start();
    while (!tracking) @(negedge clk);
endtask

// One decision: set before a rising edge, outputs read just after it
task automatic decide(input bit decision);
    early = decision;
    @(posedge clk);
    #(HALF / 2);
endtask
