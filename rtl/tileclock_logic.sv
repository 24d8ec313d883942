// Loop logic of tileclock, clocked by ref_logic (the inverted reference) and,
// for the frequency counter alone, by pout. Each rising clock edge takes the
// detector's decision made half a reference cycle earlier and lands the new
// codes, so the loop latency is half a reference period and every output moves
// half a cycle away from the divider's reload. The straps set the register reset
// values; with RESET_ENABLE and RESET_OVERRIDE the loop starts from the strapped
// codes after the bias wait, as the transistor loop bench needs.

module tileclock_logic #(
    parameter bit RESET_ENABLE        = 1'b0,
    parameter bit RESET_OVERRIDE      = 1'b0,
    parameter int RESET_BAND          = 16,
    parameter int RESET_FINE          = 512,
    parameter int RESET_FINE_FRACTION = 0,
    parameter int RESET_RATIO         = 28,
    parameter int RESET_START_GEAR    = 0,
    parameter int RESET_BIAS_WAIT     = 16,

    // Loop constants (gains of low gear as log2 of 1/256 LSB)
    parameter int RESET_KCAL          = 28,
    parameter int LOW                 = 5,
    parameter int SPREAD              = 2,
    parameter int GUARD               = 32,
    parameter int RUN_UP              = 12,
    parameter int RUN_UP_NEXT         = 28,
    parameter int RUN_UP_FIRST        = 20,
    parameter int RUN_DROP            = 35,
    parameter int RUN_DROP_TABLE      = 38,
    parameter int RUN_LOST            = 24,
    parameter int BALANCE             = 8,
    parameter int BALANCE_TOLERANCE   = 1,
    parameter int CALM                = 3,
    parameter int TRANSFER            = 4,
    parameter int GAIN_REFERENCE      = 538,
    parameter int LOW_PROPORTIONAL    = 7,
    parameter int LOW_INTEGRAL        = 2,
    parameter int EARLY_TOLERANCE     = 4,
    parameter int COUNT_TOLERANCE     = 1,
    parameter int LOCK_WINDOWS        = 2,
    // The codes settle within about 0.5 ns at every corner fit (band delay 190 ps and
    // time constant 64 ps at most), so one cycle before a count window is ample
    parameter int SETTLE              = 1,
    parameter int COLD_TIMEOUT        = 500,

    // Budget of a ratio change that jumps bands, in reference cycles: the write is
    // registered (1), the feed-forward and band check (1), one cycle a band crossed (up
    // to 3 at N = 16), the landing of band, fine, A and B (1, the band drivers settle
    // in a few hundred ps), pull-in of the prediction residual and the phase kick at
    // the resume gear (about 15), the descent of up to five gears at eight decisions or
    // more each (40 to 55), then two lock windows and the count read (34). That is up
    // to 110; the timeout leaves room for one up-shift beyond it.
    parameter int RELOCK_TIMEOUT      = 160,
    parameter int KCAL_MIN            = 8
) (
    input  logic        clk,
    input  logic        pout,
    input  logic        rst_n,
    input  logic        early,

    input  logic        reg_write,
    input  logic [3:0]  reg_address,
    input  logic [15:0] reg_write_data,
    output logic [15:0] reg_read_data,

    output logic        dco_en,
    output logic [4:0]  band,
    output logic [14:0] fine_t,
    output logic [5:0]  fine_b,
    output logic [1:0]  a,
    output logic [3:0]  b,
    output logic        sync,
    output logic        lock,
    output logic        lol,
    output logic        cal_done,
    output logic        cal_fail,
    output logic        ratio_err,
    output logic        busy,
    output logic [2:0]  gear,
    output logic [9:0]  fine,
    output logic [3:0]  state
);

    localparam logic [17:0] FILTER_RESET = RESET_FINE * 256 + RESET_FINE_FRACTION;
    localparam int          GEAR_RESET   = !RESET_OVERRIDE ? 0 : RESET_START_GEAR > LOW ? LOW : RESET_START_GEAR;

    // Resets
    logic reset_n, pout_reset_n;

    reset_synchronizer reset_clk  (.clk,        .rst_n, .rst_n_sync (reset_n));
    reset_synchronizer reset_pout (.clk (pout), .rst_n, .rst_n_sync (pout_reset_n));

    // Registers
    logic        enable, restart, hold, override, ratio_write, band_write, fine_write, kcal_write;
    logic [7:0]  bias_wait;
    logic [5:0]  ratio;
    logic [2:0]  start_gear, lock_windows;
    logic [3:0]  low_proportional, low_integral, early_tolerance, count_tolerance;
    logic [15:0] written;
    logic        lol_event, relocking;
    logic [8:0]  count, kcal;
    logic [5:0]  kcal_ratio;
    logic [17:0] integrator;

    register_block #(
        .RESET_ENABLE     (RESET_ENABLE),
        .RESET_OVERRIDE   (RESET_OVERRIDE),
        .RESET_RATIO      (RESET_RATIO),
        .RESET_START_GEAR (RESET_START_GEAR),
        .RESET_BIAS_WAIT  (RESET_BIAS_WAIT),
        .RESET_KCAL       (RESET_KCAL),
        .LOW_PROPORTIONAL (LOW_PROPORTIONAL),
        .LOW_INTEGRAL     (LOW_INTEGRAL),
        .EARLY_TOLERANCE  (EARLY_TOLERANCE),
        .COUNT_TOLERANCE  (COUNT_TOLERANCE),
        .LOCK_WINDOWS     (LOCK_WINDOWS)
    ) registers (
        .clk,
        .rst_n (reset_n),
        .reg_write,
        .reg_address,
        .reg_write_data,
        .reg_read_data,
        .enable,
        .restart,
        .hold,
        .override,
        .bias_wait,
        .ratio,
        .ratio_write,
        .band_write,
        .fine_write,
        .start_gear,
        .low_proportional,
        .low_integral,
        .early_tolerance,
        .count_tolerance,
        .lock_windows,
        .kcal_write,
        .written,
        .lock,
        .lol_event,
        .cal_done,
        .cal_fail,
        .busy,
        .state,
        .gear,
        .band,
        .fine  (integrator[17:8]),
        .fcount (count),
        .kcal,
        .lol,
        .ratio_err,
        .lockcfg_err ()
    );

    // Sequencer
    logic               track, filter_load, filter_shift, gear_set, lock_clear;
    logic [17:0]        filter_load_value;
    logic signed [20:0] filter_shift_value, code_offset;
    logic [2:0]         gear_set_value;
    logic               run_lost, lost_rail, lost_guard, lost_high, lost_count, count_short, dropped;
    logic               sequencer_boundary, window_boundary, count_valid, loop_lock;

    sequencer #(
        .RESET_ENABLE   (RESET_ENABLE),
        .RESET_OVERRIDE (RESET_OVERRIDE),
        .RESET_BAND     (RESET_BAND),
        .RESET_RATIO    (RESET_RATIO),
        .RESET_KCAL     (RESET_KCAL),
        .LOW            (LOW),
        .GUARD          (GUARD),
        .SETTLE         (SETTLE),
        .COLD_TIMEOUT   (COLD_TIMEOUT),
        .RELOCK_TIMEOUT (RELOCK_TIMEOUT),
        .KCAL_MIN       (KCAL_MIN)
    ) control (
        .clk,
        .rst_n          (reset_n),
        .enable,
        .restart,
        .hold,
        .override,
        .bias_wait,
        .ratio,
        .ratio_write,
        .band_write,
        .fine_write,
        .kcal_write,
        .written,
        .start_gear,
        .integrator,
        .gear,
        .lock           (loop_lock),
        .run_lost,
        .early,
        .lost_rail,
        .lost_guard,
        .lost_high,
        .dropped,
        .lost_count,
        .count_short,
        .count,
        .count_valid,
        .count_boundary (sequencer_boundary),
        .state,
        .dco_en,
        .band,
        .a,
        .b,
        .sync,
        .track,
        .filter_load,
        .filter_load_value,
        .filter_shift,
        .filter_shift_value,
        .code_offset,
        .gear_set,
        .gear_set_value,
        .lock_clear,
        .cal_done,
        .cal_fail,
        .lol_event,
        .relocking,
        .kcal,
        .kcal_ratio
    );

    // The gains follow KCAL once one has been counted or written
    logic kcal_known;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            kcal_known <= 1'b0;
        else if (cal_done || kcal_write)
            kcal_known <= 1'b1;
    end

    // Loop filter and gears
    logic [9:0] code_next;
    logic [4:0]        run_length;
    logic              up_shift, down_shift;
    logic signed [4:0] balance;

    loop_filter #(.RESET_VALUE(FILTER_RESET), .TRANSFER(TRANSFER), .REFERENCE(GAIN_REFERENCE)) filter (
        .clk,
        .rst_n       (reset_n),
        .load        (filter_load),
        .load_value  (filter_load_value),
        .shift       (filter_shift),
        .shift_value (filter_shift_value),
        .code_offset,
        .track,
        .early,
        .transfer    (down_shift),
        .balance,
        .gear,
        .low_proportional,
        .low_integral,
        .kcal_known,
        .kcal,
        .kcal_ratio,
        .code_next,
        .code        (fine),
        .integrator
    );

    gear_control #(
        .LOW       (LOW),
        .RUN_UP    (RUN_UP),
        .RUN_UP_NEXT (RUN_UP_NEXT),
        .RUN_UP_FIRST (RUN_UP_FIRST),
        .RUN_LOST  (RUN_LOST),
        .BALANCE   (BALANCE),
        .TOLERANCE (BALANCE_TOLERANCE),
        .CALM      (CALM),
        .RESET     (GEAR_RESET)
    ) gears (
        .clk,
        .rst_n     (reset_n),
        .set       (gear_set),
        .set_value (gear_set_value),
        .track,
        .early,
        .settle    (relocking && !loop_lock),
        .gear,
        .run       (run_length),
        .run_lost,
        .up_shift,
        .down_shift,
        .balance
    );

    // Lock windows and the frequency counter
    lock_detect #(.LOW(LOW), .SPREAD(SPREAD), .GUARD(GUARD), .RUN_DROP(RUN_DROP), .RUN_DROP_TABLE(RUN_DROP_TABLE)) detector (
        .clk,
        .rst_n      (reset_n),
        .clear      (lock_clear),
        .ratio_write,
        .hold,
        .scaled     (kcal_known),
        .track,
        .early,
        .gear,
        .whole      (integrator[17:8]),
        .b,
        .count,
        .count_valid,
        .early_tolerance,
        .count_tolerance,
        .windows    (lock_windows),
        .boundary   (window_boundary),
        .lock,
        .loop_lock,
        .lost_rail,
        .lost_guard,
        .lost_high,
        .lost_count,
        .count_short,
        .dropped
    );

    fcount frequency_counter (
        .clk,
        .rst_n      (reset_n),
        .pout,
        .pout_rst_n (pout_reset_n),
        .boundary   (sequencer_boundary || window_boundary),
        .count,
        .count_valid
    );

    assign busy = dco_en && !cal_fail && !lock;

    // Registered DAC controls
    logic [14:0] thermometer_next;
    logic [5:0]  binary_next;

    fine_decode decode (
        .code        (code_next),
        .thermometer (thermometer_next),
        .binary      (binary_next)
    );

    localparam logic [9:0] FINE_RESET = RESET_FINE;
    logic [14:0] thermometer_reset;
    for (genvar unit = 0; unit < 15; unit++) begin : gen_reset_unit
        assign thermometer_reset[unit] = FINE_RESET[9:6] > unit;
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            fine_t <= thermometer_reset;
            fine_b <= FINE_RESET[5:0];
        end else begin
            fine_t <= thermometer_next;
            fine_b <= binary_next;
        end
    end

    // Observed by the loop bench
    logic tracking;
    assign tracking = track;

endmodule
