// Start-up and tracking sequence. After enable and the bias wait a calibration
// takes N, runs the band search and the KCAL count, presets the fine code and
// syncs the divider; the loop then tracks, and ratio changes are handed to the
// ratio change block. A lost loop moves one band, or calibrates again when it is
// lost twice in a row, and a start or change that does not lock in time ends it.

module sequencer #(
    parameter bit RESET_ENABLE   = 1'b0,
    parameter bit RESET_OVERRIDE = 1'b0,
    parameter int RESET_BAND     = 16,
    parameter int RESET_RATIO    = 28,
    parameter int RESET_KCAL     = 28,
    parameter int LOW            = 5,
    parameter int GUARD          = 32,
    parameter int SETTLE         = 4,
    parameter int COLD_TIMEOUT   = 500,
    parameter int RELOCK_TIMEOUT = 125,
    parameter int KCAL_MIN       = 8
) (
    input  logic               clk,
    input  logic               rst_n,

    // Registers
    input  logic               enable,
    input  logic               restart,
    input  logic               hold,
    input  logic               override,
    input  logic [7:0]         bias_wait,
    input  logic [5:0]         ratio,
    input  logic               ratio_write,
    input  logic               band_write,
    input  logic               fine_write,
    input  logic               kcal_write,
    input  logic [15:0]        written,
    input  logic [2:0]         start_gear,

    // Loop
    input  logic [17:0]        integrator,
    input  logic [2:0]         gear,
    input  logic               lock,
    input  logic               run_lost,
    input  logic               early,
    input  logic               lost_rail,
    input  logic               lost_guard,
    input  logic               lost_high,
    input  logic               dropped,
    input  logic               lost_count,
    input  logic               count_short,

    // Frequency counter
    input  logic [8:0]         count,
    input  logic               count_valid,
    output logic               count_boundary,

    output logic [3:0]         state,
    output logic               dco_en,
    output logic [4:0]         band,
    output logic [1:0]         a,
    output logic [3:0]         b,
    output logic               sync,
    output logic               track,
    output logic               filter_load,
    output logic [17:0]        filter_load_value,
    output logic               filter_shift,
    output logic signed [20:0] filter_shift_value,
    output logic signed [20:0] code_offset,
    output logic               gear_set,
    output logic [2:0]         gear_set_value,
    output logic               lock_clear,
    output logic               cal_done,
    output logic               cal_fail,
    output logic               lol_event,
    output logic               relocking,
    output logic [8:0]         kcal,
    output logic [5:0]         kcal_ratio
);

    // States
    localparam logic [3:0] OFF       = 4'd0;
    localparam logic [3:0] BIAS      = 4'd1;
    localparam logic [3:0] SEARCH    = 4'd2;
    localparam logic [3:0] NEIGHBOUR = 4'd3;
    localparam logic [3:0] KCAL_LOW  = 4'd4;
    localparam logic [3:0] PRESET    = 4'd6;
    localparam logic [3:0] SYNC      = 4'd7;
    localparam logic [3:0] TRACK     = 4'd8;
    localparam logic [3:0] JUMP      = 4'd9;
    localparam logic [3:0] FAIL      = 4'd10;

    localparam logic [4:0]  BAND_RESET     = RESET_BAND;
    localparam logic [5:0]  N_RESET        = RESET_RATIO;
    localparam logic [8:0]  COLD_LIMIT     = COLD_TIMEOUT;
    localparam logic [8:0]  RELOCK_LIMIT   = RELOCK_TIMEOUT;
    localparam logic [17:0] MID            = 18'd131072;
    localparam logic [17:0] TOP            = 18'd262143;
    localparam logic signed [26:0] GUARD_LOW  = GUARD * 256;
    localparam logic signed [26:0] GUARD_HIGH = (1024 - GUARD) * 256;

    logic [3:0]  state_next;
    logic [7:0]  bias_count, bias_count_next;
    logic [5:0]  n, n_next;
    logic [4:0]  band_next;
    logic [1:0]  a_next;
    logic [3:0]  b_next;
    logic        sync_next;
    logic        cal_done_next, cal_fail_next;

    // Timeouts and loss of lock
    logic [8:0]  timer_lock, timer_lock_next;
    logic        relock, relock_next;
    logic        lol_in_row, lol_in_row_next;
    logic        locked_once, locked_once_next;
    logic        lock_previous;
    logic        start_calibration, timed_out;

    // SYNC entered from tracking after a drop of lock or a band move, not from a calibration
    logic        resync;

    // The cycle after a ratio change lands its code
    logic        kicked;

    // From a calibration to its first lock, with no change or band move in between
    logic        fresh, fresh_next;
    logic        lost_any, change_take, jump_active, lock_rise, lost_in_track;

    // Count windows
    logic        window_open, window_close, window_idle, result;
    logic [6:0]  window_length, length;

    count_window #(.SETTLE(SETTLE)) window (
        .clk,
        .rst_n,
        .open        (window_open),
        .open_length (window_length),
        .close       (window_close),
        .count_valid,
        .idle        (window_idle),
        .result,
        .boundary    (count_boundary),
        .length
    );

    // Band search
    logic        search_band_take, search_open, search_done, search_chosen, chosen_top, count_top;
    logic [10:0] mid_value;
    logic [4:0]  search_band;
    logic [6:0]  search_length;
    logic [10:0] other_value, far_value;
    logic [4:0]  far_distance;

    band_search search (
        .clk,
        .rst_n,
        .start        (start_calibration),
        .searching    (state == SEARCH),
        .neighbour    (state == NEIGHBOUR),
        .n,
        .band,
        .count,
        .result,
        .idle         (window_idle),
        .length,
        .band_take    (search_band_take),
        .band_value   (search_band),
        .open         (search_open),
        .open_length  (search_length),
        .search_done,
        .chosen       (search_chosen),
        .chosen_top,
        .top          (count_top),
        .mid_value,
        .other_value,
        .far_value,
        .far_distance
    );

    // KCAL, its reciprocal and the band spacing
    logic        kcal_too_small, arithmetic_ready, preset_good, preset_take;
    logic [17:0] preset_value;
    logic [19:0] recip, recip_here;
    logic [18:0] spacing_unit;
    logic        refined, refined_here, fitted;
    logic        refine_request;
    logic [17:0] refine_dividend;
    logic [3:0]  refine_divisor;
    logic [6:0]  refine_sum;
    logic [17:0] refine_code;

    kcal_arithmetic #(
        .RESET_RATIO (RESET_RATIO),
        .RESET_KCAL  (RESET_KCAL),
        .GUARD       (GUARD),
        .KCAL_MIN    (KCAL_MIN)
    ) arithmetic (
        .clk,
        .rst_n,
        .n,
        .band,
        .count,
        .measure_take          (state == KCAL_LOW && result),
        .top                   (count_top),
        .mid_value,
        .lock_fit              (lock_rise && fresh),
        .integrator,
        .preset_take,
        .calibration_start     (start_calibration),
        .refine_request,
        .refine_dividend_value (refine_dividend),
        .refine_divisor_value  (refine_divisor),
        .refine_sum_value      (refine_sum),
        .refine_code_value     (refine_code),
        .kcal_write,
        .written,
        .other_value,
        .far_value,
        .far_distance,
        .too_small             (kcal_too_small),
        .ready                 (arithmetic_ready),
        .preset_good,
        .preset_value,
        .kcal,
        .kcal_ratio,
        .recip,
        .recip_here,
        .spacing_unit,
        .refined,
        .refined_here,
        .fitted
    );

    assign preset_take = state == PRESET && arithmetic_ready && preset_good;

    // Ratio change and band jump
    logic               request, change_start, change_jump, land, stage_apply, change_apply;
    logic [1:0]         stage, change_a, stage_a;
    logic [3:0]         change_b, stage_b;
    logic [5:0]         change_n;
    logic [2:0]         change_gear;
    logic signed [20:0] change_shift, change_offset;
    logic [17:0]        change_load;
    logic [4:0]         land_band;

    assign timed_out     = !override && state != OFF && state != FAIL
                           && timer_lock == (relock ? RELOCK_LIMIT : COLD_LIMIT);
    assign lost_any      = run_lost || lost_rail || lost_guard || lost_count;
    assign lost_in_track = state == TRACK && !(timed_out && (relock || locked_once)) && lost_any;
    assign change_take   = state == TRACK && !(timed_out && (relock || locked_once)) && !lost_any && !dropped
                           && request && !hold && stage == 2'd0;
    assign jump_active   = state == JUMP && !timed_out;
    assign lock_rise     = state == TRACK && lock && !lock_previous;

    ratio_change #(.RESET_RATIO(RESET_RATIO), .GUARD(GUARD)) change (
        .clk,
        .rst_n,
        .ratio_write,
        .ratio,
        .tracking        (state == TRACK || state == JUMP || (state == SYNC && resync)),
        .change_take,
        .jump_active,
        .lock_rise,
        .lost            (lost_in_track),
        .clear           (start_calibration),
        .disable_request (!enable),
        .restart_request (state == OFF || restart),
        .override,
        .lock,
        .unsettled       (relock || !locked_once),
        .gear,
        .integrator,
        .band,
        .n,
        .b,
        .recip,
        .recip_here,
        .spacing_unit,
        .refined,
        .refined_here,
        .fitted,
        .request,
        .stage,
        .change_start,
        .change_jump,
        .land,
        .n_value         (change_n),
        .a_value         (change_a),
        .b_value         (change_b),
        .gear_value      (change_gear),
        .shift_value     (change_shift),
        .load_value      (change_load),
        .offset_value    (change_offset),
        .land_band,
        .stage_apply,
        .stage_a,
        .stage_b,
        .refine_request,
        .refine_dividend,
        .refine_divisor,
        .refine_sum,
        .refine_code
    );

    // Band spacing at the present N
    logic [24:0] spacing_at_n;
    logic [17:0] spacing_now;
    logic        near_rail, rail_high;

    always_comb begin
        spacing_at_n = {6'd0, spacing_unit} * {19'd0, n};
        spacing_now  = spacing_at_n[24:22] != 3'd0 ? TOP : spacing_at_n[21:4];

        // A long run in high gear counts as a rail once it has reached the guard band or
        // while it drives the integrator toward the rail of its own half, and so does a
        // count that is far off
        near_rail = lost_count || integrator < GUARD_LOW[17:0] || integrator >= GUARD_HIGH[17:0]
                    || (run_lost && (early ? integrator < MID : integrator >= MID));
        rail_high = lost_count ? count_short : run_lost ? integrator >= MID : lost_high;
    end

    // Next state
    always_comb begin
        state_next            = state;
        bias_count_next       = bias_count;
        n_next                = n;
        band_next             = band;
        a_next                = a;
        b_next                = b;
        sync_next             = sync;
        cal_done_next         = cal_done;
        cal_fail_next         = cal_fail;
        timer_lock_next       = timer_lock;
        relock_next           = relock;
        lol_in_row_next       = lol_in_row;
        locked_once_next      = locked_once;
        fresh_next            = fresh;
        start_calibration     = 1'b0;
        window_open           = 1'b0;
        window_close          = 1'b0;
        window_length         = 7'd16;

        filter_load        = 1'b0;
        filter_load_value  = '0;
        filter_shift       = 1'b0;
        filter_shift_value = '0;
        code_offset        = '0;
        gear_set           = 1'b0;
        gear_set_value     = '0;
        lock_clear         = 1'b0;
        lol_event          = 1'b0;
        change_apply       = 1'b0;

        // Timeouts count while a start or a ratio change has not locked
        if (state != OFF && state != FAIL && !lock && !hold && !override && timer_lock != 9'd511)
            timer_lock_next = timer_lock + 9'd1;
        if (lock)
            timer_lock_next = '0;

        // Staged A and B of a ratio change
        if (stage_apply) begin
            a_next = stage_a;
            b_next = stage_b;
        end

        case (state)
            OFF: ;

            BIAS: begin
                if (ratio_write) begin
                    n_next = ratio;
                    a_next = ratio[1:0];
                    b_next = ratio[5:2];
                end
                bias_count_next = bias_count + 8'd1;
                if (bias_count + 8'd1 >= bias_wait) begin
                    if (override) begin
                        state_next     = TRACK;
                        sync_next      = 1'b0;
                        gear_set       = 1'b1;
                        gear_set_value = start_gear;
                        lock_clear     = 1'b1;
                    end else begin
                        start_calibration = 1'b1;
                    end
                end
            end

            SEARCH, NEIGHBOUR: begin
                if (search_band_take)
                    band_next = search_band;
                if (search_open) begin
                    window_open   = 1'b1;
                    window_length = search_length;
                end
                if (search_done)
                    state_next = NEIGHBOUR;
                if (search_chosen) begin
                    state_next        = KCAL_LOW;
                    filter_load       = 1'b1;
                    filter_load_value = chosen_top ? {10'd1023, 8'd0} : '0;
                end
            end

            // One count at a fine rail
            KCAL_LOW: begin
                if (result) begin
                    if (kcal_too_small) begin
                        state_next    = FAIL;
                        cal_fail_next = 1'b1;
                    end else begin
                        state_next = PRESET;
                    end
                end
            end

            // The reciprocal of KCAL first, then the preset and the spacing
            PRESET: begin
                if (arithmetic_ready) begin
                    if (preset_good) begin
                        filter_load       = 1'b1;
                        filter_load_value = preset_value;
                        a_next            = n[1:0];
                        cal_done_next     = 1'b1;
                        state_next        = SYNC;
                        fresh_next        = 1'b1;
                    end else begin
                        state_next    = FAIL;
                        cal_fail_next = 1'b1;
                    end
                end
            end

            // A is back for one cycle before the divider starts
            SYNC: begin
                sync_next      = 1'b0;
                state_next     = TRACK;
                gear_set       = 1'b1;
                gear_set_value = 3'd0;
                lock_clear     = 1'b1;
            end

            TRACK: begin
                if (timed_out && (relock || locked_once)) begin
                    lol_event         = 1'b1;
                    start_calibration = 1'b1;
                end else if (lost_any) begin
                    lol_event      = 1'b1;
                    gear_set       = 1'b1;
                    gear_set_value = 3'd0;
                    lock_clear     = 1'b1;
                    if (override) begin
                        // flag only
                    end else if ((!run_lost || near_rail) && !lol_in_row && (rail_high ? band != 5'd31 : band != 5'd0)) begin
                        // One band toward the side that recentres the fine code. The phase
                        // has run off by then, so the divider is synced again as after a drop
                        // of lock.
                        lol_in_row_next    = 1'b1;
                        state_next         = SYNC;
                        sync_next          = 1'b1;
                        band_next          = rail_high ? band + 5'd1 : band - 5'd1;
                        filter_shift       = 1'b1;
                        filter_shift_value = rail_high ? -$signed({3'b000, spacing_now}) : $signed({3'b000, spacing_now});
                    end else begin
                        start_calibration = 1'b1;
                    end
                end else if (dropped) begin
                    // A frequency step has slipped the phase by up to half a period when lock
                    // drops, which high gear would turn into a large overshoot; the divider is
                    // synced again and the loop starts over in high gear
                    state_next    = SYNC;
                    sync_next     = 1'b1;
                end else if (change_start) begin
                    if (change_jump) begin
                        state_next = JUMP;
                        lock_clear = 1'b1;
                    end else begin
                        filter_shift       = 1'b1;
                        filter_shift_value = change_shift;
                        change_apply       = 1'b1;
                    end
                    relock_next     = 1'b1;
                    timer_lock_next = '0;
                end

                if (change_start || lost_any)
                    fresh_next = 1'b0;
                if (lock_rise) begin
                    fresh_next       = 1'b0;
                    locked_once_next = 1'b1;
                    lol_in_row_next  = 1'b0;
                    relock_next      = 1'b0;
                end
            end

            JUMP: begin
                if (timed_out) begin
                    lol_event         = 1'b1;
                    start_calibration = 1'b1;
                end else if (land) begin
                    state_next        = TRACK;
                    band_next         = land_band;
                    filter_load       = 1'b1;
                    filter_load_value = change_load;
                    change_apply      = 1'b1;
                end
            end

            default: ;
        endcase

        // An in-band change and a jump's landing take the new ratio and gear alike
        if (change_apply) begin
            code_offset    = change_offset;
            n_next         = change_n;
            a_next         = change_a;
            b_next         = change_b;
            gear_set       = 1'b1;
            gear_set_value = change_gear;
            lock_clear     = 1'b1;
        end

        // A ratio written while calibrating starts the calibration again
        if (ratio_write && state >= SEARCH && state <= SYNC && !(state == SYNC && resync)) begin
            start_calibration = 1'b1;
            timer_lock_next   = '0;
        end

        // A start that has not locked in time fails
        if (timed_out && !relock && !(locked_once && (state == TRACK || state == JUMP))) begin
            start_calibration = 1'b0;
            state_next        = FAIL;
            cal_fail_next     = 1'b1;
            sync_next         = 1'b1;
            window_open       = 1'b0;
            window_close      = 1'b1;
            lock_clear        = 1'b1;
        end

        // Calibration: N is taken here, the band search starts at mid band and mid fine with A = 0.
        // The first count is at M = 32 although it decides only the top band bit, because it
        // is usually the farthest stored count, from which the period-linear spacing is fitted.
        if (start_calibration) begin
            fresh_next = 1'b0;
            if (timed_out || locked_once)
                timer_lock_next = '0;
            locked_once_next  = 1'b0;
            state_next        = SEARCH;
            n_next            = ratio;
            relock_next       = 1'b0;
            lol_in_row_next   = 1'b0;
            sync_next         = 1'b1;
            a_next            = 2'd0;
            b_next            = ratio[5:2];
            band_next         = 5'd16;
            filter_load       = 1'b1;
            filter_load_value = MID;
            filter_shift      = 1'b0;
            gear_set          = 1'b1;
            gear_set_value    = 3'd0;
            lock_clear        = 1'b1;
            cal_done_next     = 1'b0;
            window_open       = 1'b1;
            window_close      = 1'b0;
            window_length     = 7'd32;
        end

        // Override writes
        if (band_write)
            band_next = written[4:0];
        if (fine_write) begin
            filter_load       = 1'b1;
            filter_load_value = {written[9:0], 8'd0};
        end

        // Enable and restart
        if (!enable) begin
            state_next    = OFF;
            sync_next     = 1'b1;
            window_open   = 1'b0;
            window_close  = 1'b1;
            lock_clear    = 1'b1;
            cal_done_next = 1'b0;
        end else if (state == OFF || restart) begin
            state_next       = BIAS;
            bias_count_next  = '0;
            n_next           = ratio;
            a_next           = ratio[1:0];
            b_next           = ratio[5:2];
            sync_next        = 1'b1;
            window_open      = 1'b0;
            window_close     = 1'b1;
            lock_clear       = 1'b1;
            cal_done_next    = 1'b0;
            cal_fail_next    = 1'b0;
            relock_next      = 1'b0;
            lol_in_row_next  = 1'b0;
            locked_once_next = 1'b0;
            timer_lock_next  = '0;
        end
    end

    // Registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= RESET_ENABLE ? BIAS : OFF;
            bias_count    <= '0;
            n             <= N_RESET;
            band          <= BAND_RESET;
            a             <= N_RESET[1:0];
            b             <= N_RESET[5:2];
            sync          <= 1'b1;
            cal_done      <= 1'b0;
            cal_fail      <= 1'b0;
            timer_lock    <= '0;
            relock        <= 1'b0;
            lol_in_row    <= 1'b0;
            locked_once   <= 1'b0;
            lock_previous <= 1'b0;
            resync        <= 1'b0;
            fresh         <= 1'b0;
            kicked        <= 1'b0;
        end else begin
            state         <= state_next;
            bias_count    <= bias_count_next;
            n             <= n_next;
            band          <= band_next;
            a             <= a_next;
            b             <= b_next;
            sync          <= sync_next;
            cal_done      <= cal_done_next;
            cal_fail      <= cal_fail_next;
            timer_lock    <= timer_lock_next;
            relock        <= relock_next;
            lol_in_row    <= lol_in_row_next;
            locked_once   <= locked_once_next;
            lock_previous <= lock;
            resync        <= state == TRACK;
            fresh         <= fresh_next;
            kicked        <= code_offset != 21'sd0;
        end
    end

    assign dco_en    = state != OFF;
    assign relocking = relock;
    // Neither the decision after the short staged cycle nor the one on the old ratio's last
    // edge is a phase error. The code lands half a period before the new ratio starts and
    // pulls that edge by (dN / N) T / 4, which swamps the limit cycle, while the half-move
    // offset brings the first edge of the new ratio back to zero.
    assign track  = (state == TRACK || state == JUMP) && !hold && stage != 2'd2 && !kicked;

endmodule
