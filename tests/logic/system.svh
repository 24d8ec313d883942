// The logic in normal operation (no override) around an ideal DCO, divider and
// detector in the phase domain. The DCO is a period-linear band bank under a
// fine DAC whose gain is a share of the frequency; pout runs at f/4 while sync
// holds the divider and at B pout periods a divider cycle once it runs.

localparam int HALF = 2000;
localparam real REFERENCE = 250.0e6;
localparam real PERIOD = 4.0e-9;

logic        clk = 1'b0;
logic        pout = 1'b0;
logic        rst_n;
initial rst_n = 1'b0;
logic        early = 1'b0;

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

tileclock_logic dut (.*);

always #(HALF) clk = ~clk;

`include "checks.svh"
`include "access.svh"

// DCO: 1/f = period_zero - band * period_step at mid fine, fine_gain of f a step
real period_zero = 344.8e-12;
real period_step = 7.04e-12;
real fine_gain   = 0.08 / 1024.0;
real scale       = 1.0;
real offset      = 0.0;     // share of f added, for frequency steps
real sync_error  = 0.3e-9;  // divider lead at the sync release
real reference   = 0.0;     // reference delay, for phase steps
real lead        = 0.0;     // divider lead, seconds

function automatic real dco(input int band_code, input int fine_code);
    return scale * (1.0 + offset) * (1.0 + fine_gain * (fine_code - 512)) / (period_zero - band_code * period_step);
endfunction

function automatic real wrap(input real value);
    return value - PERIOD * $floor(value / PERIOD + 0.5);
endfunction

// The divider takes a new ratio at its reload, on the reference edge after the logic
// sets it, so each half period counts with the ratio of the divider cycle it lies in
real frequency;
int  divider_ratio = 28;
always @(posedge clk or negedge clk) begin
    frequency = dco(band, code_of(fine_t, fine_b));
    if (sync || !dco_en)
        lead = sync_error;
    else
        // N DCO cycles take N / f, so a cycle of another length (a staged ratio
        // change) moves the divider edge by the exact count
        lead += (PERIOD / 2.0) * (1.0 - divider_ratio * REFERENCE / frequency);
    if (!clk) begin
        early = wrap(lead + reference) > 0.0;
        divider_ratio = 4 * b + a;
    end
end

// pout from the DCO at its present codes
real pout_half;
always begin
    while (dco_en !== 1'b1 || ^{band, fine_t, fine_b, a, b, sync} === 1'bx)
        @(clk);
    pout_half = 1.0e12 * (sync ? 2.0 : (4 * b + a) / (2.0 * b)) / dco(band, code_of(fine_t, fine_b));
    #(pout_half);
    pout = ~pout;
end

// The frequency of a locked loop, as a share of N times the reference
function automatic real frequency_error;
    return dco(band, code_of(fine_t, fine_b)) / ((4 * b + a) * REFERENCE) - 1.0;
endfunction

task automatic power_on;
    rst_n = 1'b0;
    #1000;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
endtask

// Cycles until the condition holds, or limit
int waited;
task automatic wait_lock(input int limit);
    waited = 0;
    while (!lock && !cal_fail && waited < limit) begin
        @(posedge clk);
        #1;
        waited++;
    end
endtask

// Calibrate at N from power-up and let the first lock settle for 40 cycles
task automatic calibrate_settled(input int n);
    power_on();
    write_register(4'h1, 16'(n));
    write_register(4'h0, 16'h1001);
    wait_lock(600);
    repeat (40) @(posedge clk);
endtask

