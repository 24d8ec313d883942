// Start-up, calibration and ratio changes. After the bias wait a binary search
// counts pout with A = 0 at mid fine, stores each count with its band and takes
// the band whose count lies nearer the target; two counts at fine 0 and 1023 then
// give KCAL and the fine preset. In tracking a new ratio loads at once with the
// integrator moved by dN * 16384 / KCAL, and a move that would leave the guard
// band jumps by whole band spacings from a period-linear fit of the stored counts.
// A lost loop moves one band, or calibrates again when it is lost twice in a row.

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
    output logic [8:0]         kcal,
    output logic [5:0]         kcal_ratio
);

    // States
    localparam logic [3:0] OFF       = 4'd0;
    localparam logic [3:0] BIAS      = 4'd1;
    localparam logic [3:0] SEARCH    = 4'd2;
    localparam logic [3:0] NEIGHBOUR = 4'd3;
    localparam logic [3:0] KCAL_LOW  = 4'd4;
    localparam logic [3:0] KCAL_HIGH = 4'd5;
    localparam logic [3:0] PRESET    = 4'd6;
    localparam logic [3:0] SYNC      = 4'd7;
    localparam logic [3:0] TRACK     = 4'd8;
    localparam logic [3:0] JUMP      = 4'd9;
    localparam logic [3:0] FAIL      = 4'd10;

    // Count window phases
    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] WAIT = 2'd1;
    localparam logic [1:0] GATE = 2'd2;
    localparam logic [1:0] READ = 2'd3;

    // Divisions
    localparam logic [2:0] NO_JOB          = 3'd0;
    localparam logic [2:0] RECIP_FROM_KCAL = 3'd1;
    localparam logic [2:0] REFINE          = 3'd2;
    localparam logic [2:0] KCAL_FROM_RECIP = 3'd3;
    localparam logic [2:0] SPACING         = 3'd4;

    localparam logic [4:0]  BAND_RESET     = RESET_BAND;
    localparam logic [5:0]  N_RESET        = RESET_RATIO;
    localparam logic [8:0]  KCAL_RESET     = RESET_KCAL;
    localparam logic [8:0]  KCAL_FLOOR     = KCAL_MIN;
    localparam logic [19:0] RECIP_RESET    = (1 << 22) / RESET_KCAL;
    localparam logic [6:0]  SETTLE_CYCLES  = SETTLE;
    localparam logic [8:0]  COLD_LIMIT     = COLD_TIMEOUT;
    localparam logic [8:0]  RELOCK_LIMIT   = RELOCK_TIMEOUT;
    localparam logic [17:0] MID            = 18'd131072;
    localparam logic [17:0] TOP            = 18'd262143;
    localparam logic signed [26:0] GUARD_LOW  = GUARD * 256;
    localparam logic signed [26:0] GUARD_HIGH = (1024 - GUARD) * 256;

    // 65536 / N, for the spacing per unit of N
    function automatic logic [12:0] inverse(input logic [5:0] n);
        case (n)
            6'd16:   inverse = 13'd4096;
            6'd17:   inverse = 13'd3855;
            6'd18:   inverse = 13'd3641;
            6'd19:   inverse = 13'd3449;
            6'd20:   inverse = 13'd3277;
            6'd21:   inverse = 13'd3121;
            6'd22:   inverse = 13'd2979;
            6'd23:   inverse = 13'd2849;
            6'd24:   inverse = 13'd2731;
            6'd25:   inverse = 13'd2621;
            6'd26:   inverse = 13'd2521;
            6'd27:   inverse = 13'd2427;
            default: inverse = 13'd2341;
        endcase
    endfunction

    logic [3:0]  state_next;
    logic [1:0]  phase, phase_next;
    logic [6:0]  timer, timer_next;
    logic [6:0]  length, length_next;
    logic [7:0]  bias_count, bias_count_next;
    logic [5:0]  n, n_next;
    logic [4:0]  band_next;
    logic [1:0]  a_next;
    logic [3:0]  b_next;
    logic        sync_next;

    // Band search and the stored counts (value at M = 64)
    logic [2:0]  bit_index, bit_index_next;
    logic [4:0]  found, found_next;
    logic [5:0]  entry_valid, entry_valid_next;
    logic [5:0][4:0]  entry_band;
    logic [5:0][10:0] entry_value;
    logic [2:0]  entries, entries_next;
    logic        store;
    logic [10:0] store_value;
    logic [10:0] other_value, other_value_next;

    // Calibration results
    logic [8:0]  count_low, count_low_next, count_high, count_high_next;
    logic [17:0] spacing_register, spacing_register_next;
    logic [8:0]  kcal_next;
    logic [19:0] recip, recip_next;
    logic [18:0] spacing_unit, spacing_unit_next;
    logic        cal_done_next, cal_fail_next;

    // Timeouts and loss of lock
    logic [8:0]  timer_lock, timer_lock_next;
    logic        relock, relock_next;
    logic        lol_in_row, lol_in_row_next;
    logic        locked_once, locked_once_next;
    logic        lock_previous;

    // Ratio change
    logic        request, request_next;
    logic [5:0]  request_n, request_n_next;
    logic signed [26:0] jump_value, jump_value_next;
    logic [4:0]  jump_band, jump_band_next;
    logic [17:0] jump_spacing, jump_spacing_next;
    logic [2:0]  jump_resume, jump_resume_next;
    logic        single_step, single_step_next;
    logic [1:0]  stage, stage_next;
    logic        staged;
    logic [17:0] origin, origin_next;
    logic signed [6:0] step_delta, step_delta_next;

    // Divider
    logic        divide_start, divide_busy, divide_done, divide_overflow;
    logic [22:0] divide_dividend;
    logic [19:0] divide_divisor, divide_quotient;
    logic [2:0]  job, job_next;
    logic        spacing_stale, spacing_stale_next, unit_stale, unit_stale_next;
    logic [10:0] far_value, far_value_next;
    logic [4:0]  far_distance, far_distance_next;
    logic [5:0]  n_cal, n_cal_next;
    logic        recip_stale, recip_stale_next, kcal_stale, kcal_stale_next, refine, refine_next;
    logic [17:0] refine_dividend, refine_dividend_next;
    logic [3:0]  refine_divisor, refine_divisor_next;

    divide #(.DIVIDEND(23), .DIVISOR(20), .QUOTIENT(20)) division (
        .clk,
        .rst_n,
        .start    (divide_start),
        .dividend (divide_dividend),
        .divisor  (divide_divisor),
        .busy     (divide_busy),
        .done     (divide_done),
        .overflow (divide_overflow),
        .quotient (divide_quotient)
    );

    // Lookup of a stored count
    function automatic logic [11:0] stored(input logic [4:0] which, input logic [5:0] valid,
                                           input logic [5:0][4:0] bands, input logic [5:0][10:0] values);
        logic [11:0] hit;
        hit = '0;
        for (int i = 0; i < 6; i++)
            if (valid[i] && bands[i] == which)
                hit = {1'b1, values[i]};
        stored = hit;
    endfunction

    // The stored count farthest from a band, with its distance
    function automatic logic [15:0] farthest(input logic [4:0] from, input logic [5:0] valid,
                                             input logic [5:0][4:0] bands, input logic [5:0][10:0] values);
        logic [4:0] distance;
        farthest = '0;
        for (int i = 0; i < 6; i++) begin
            distance = bands[i] > from ? bands[i] - from : from - bands[i];
            if (valid[i] && distance > farthest[15:11])
                farthest = {distance, values[i]};
        end
    endfunction

    // Counting windows: settle, gate of M cycles, result
    logic        result;
    logic [8:0]  target_16, target_32;
    logic [10:0] target_64;
    assign result    = phase == READ && count_valid;
    assign target_16 = {1'b0, n, 2'b00};
    assign target_32 = {n, 3'b000};
    assign target_64 = {1'b0, n, 4'b0000};
    assign count_boundary = (phase == WAIT || phase == GATE) && timer == 7'd0;

    // Arithmetic of the current cycle
    logic [11:0] lookup_low, lookup_high, lookup_below;
    logic [10:0] distance_low, distance_high;
    logic [28:0] preset_product;
    logic [17:0] preset_value;
    logic        preset_good;
    logic [11:0] spacing_counts;
    logic [31:0] spacing_product;
    logic [17:0] spacing;
    logic [30:0] unit_product;
    logic [37:0] recip_product;
    logic [19:0] recip_here;
    logic [9:0]  mid_twice;
    logic [11:0] far_difference;
    logic [22:0] far_dividend;
    logic [19:0] far_divisor;
    logic [31:0] far_spacing;
    logic signed [6:0]  delta;
    logic signed [26:0] move, move_magnitude, landing, jump_move, jump_move_next;
    logic signed [20:0] half_kick, jump_kick;
    logic [15:0] move_whole;
    logic [35:0] residual_product;
    logic [15:0] twice_residual;
    logic [2:0]  resume_gear, jump_gear;
    logic signed [26:0] resume_margin, jump_distance;
    logic [24:0] spacing_at_n, spacing_at_request;
    logic [17:0] spacing_now, spacing_new;
    logic        in_band;
    logic               near_rail, rail_high;
    logic signed [19:0] integrator_change, change_magnitude;
    logic signed [6:0]  delta_magnitude;

    always_comb begin
        lookup_low    = stored(found, entry_valid, entry_band, entry_value);
        lookup_high   = stored(found + 5'd1, entry_valid, entry_band, entry_value);
        lookup_below  = stored(found - 5'd1, entry_valid, entry_band, entry_value);
        distance_low  = lookup_low[10:0] > target_64 ? lookup_low[10:0] - target_64 : target_64 - lookup_low[10:0];
        distance_high = lookup_high[10:0] > target_64 ? lookup_high[10:0] - target_64 : target_64 - lookup_high[10:0];

        // Fine preset by interpolation between the two KCAL counts, 1/256 steps
        preset_product = {20'd0, target_64[8:0] - count_low} * {9'd0, recip};
        preset_value   = preset_product[28:22] != 7'd0 ? TOP : preset_product[21:4];
        preset_good    = target_64[8:0] >= count_low && preset_value >= GUARD_LOW[17:0]
                         && preset_value < GUARD_HIGH[17:0];

        // Band spacing in fine steps (1/256) from the mid count and the other candidate
        spacing_counts  = {other_value, 1'b0} > ({3'd0, count_low} + {3'd0, count_high}) ?
                          {other_value, 1'b0} - ({3'd0, count_low} + {3'd0, count_high}) :
                          ({3'd0, count_low} + {3'd0, count_high}) - {other_value, 1'b0};
        spacing_product = {20'd0, spacing_counts} * {12'd0, recip};
        spacing         = spacing_product[31:23] != 9'd0 ? TOP : spacing_product[22:5];

        // Per unit of N (1/16 of a 1/256 step), since the spacing in fine steps grows with f
        unit_product = {13'd0, spacing_register} * {18'd0, inverse(n_cal)};

        // KCAL grows with the frequency, so its reciprocal is taken to the present N
        recip_product = {18'd0, recip} * {32'd0, n_cal} * {25'd0, inverse(n)};

        // Period-linear slope from the chosen band's mid count (twice, from the KCAL counts) to
        // the farthest stored band: a spacing of c (c - c_far) / (c_far d) counts a band
        mid_twice       = {1'b0, count_low} + {1'b0, count_high};
        far_difference  = {2'd0, mid_twice} > {far_value, 1'b0} ? {2'd0, mid_twice} - {far_value, 1'b0}
                                                                 : {far_value, 1'b0} - {2'd0, mid_twice};
        far_dividend    = {3'd0, mid_twice} * {11'd0, far_difference};
        far_divisor     = {9'd0, far_value} * {15'd0, far_distance};
        far_spacing     = {12'd0, divide_quotient} * {12'd0, recip};

        spacing_at_n       = {6'd0, spacing_unit} * {19'd0, n};
        spacing_at_request = {6'd0, spacing_unit} * {19'd0, request_n};
        spacing_now        = spacing_at_n[24:22] != 3'd0 ? TOP : spacing_at_n[21:4];
        spacing_new        = spacing_at_request[24:22] != 3'd0 ? TOP : spacing_at_request[21:4];

        // Feed-forward of a ratio change
        delta      = $signed({1'b0, request_n}) - $signed({1'b0, n});
        move       = $signed({{7{delta[6]}}, delta}) * $signed({7'd0, recip_here});
        landing    = $signed({9'd0, integrator}) + move;
        move_magnitude = move[26] ? -move : move;

        // The new code lands half a reference period before the new ratio starts. Half the
        // move for that first cycle cancels the phase kick of (dN / N) T / 2.
        half_kick = move > 27'sd524287 ? -21'sd262143 : move < -27'sd524287 ? 21'sd262143 : -move[21:1];
        jump_kick = -jump_move[21:1];
        move_whole     = move_magnitude[23:8];

        // Resume at the gear whose K_P is at least twice the residual, a count of KCAL's
        // share of the move
        residual_product = {20'd0, move_whole} * {16'd0, recip};
        twice_residual   = {1'b0, residual_product[35:21]};
        if (twice_residual > 16'd64)
            resume_gear = 3'd0;
        else if (twice_residual > 16'd16)
            resume_gear = 3'd1;
        else if (twice_residual > 16'd4)
            resume_gear = 3'd2;
        else if (twice_residual > 16'd1)
            resume_gear = 3'd3;
        else
            resume_gear = 3'd4;

        // A landing nearer a rail than the resume gear's K_P would clamp its steps
        // one-sided and walk the integrator into the rail, so it jumps instead
        resume_margin = 27'sd65536 >>> {resume_gear, 1'b0};
        in_band       = landing >= GUARD_LOW + resume_margin && landing < GUARD_HIGH - resume_margin;
        jump_distance = jump_value < $signed({9'd0, MID}) ? jump_value - GUARD_LOW : GUARD_HIGH - jump_value;
        jump_gear     = jump_resume != 3'd0 ? jump_resume : jump_distance >= 27'sd65536 ? 3'd0 : 3'd1;

        // For an odd B the swallow counter reloads its low half one pout period after
        // this edge, so a B that loads here would stretch the present cycle by four DCO
        // cycles (23 to 24 makes it 27 long). From B = 5 to 6 with A = 0 or 1 the change
        // goes in three steps, each of which counts the same on either side of a logic
        // edge: a cycle of 19 (A = 3, B = 4), one of 29 or 31 (A = 1 or 3, B = 7), then
        // the new N. The divider edge after the short cycle comes five or six DCO cycles
        // early, so that decision is skipped.
        staged = b[0] && request_n[5:2] == b + 4'd1 && !request_n[1];

        // A long run in high gear counts as a rail once it has reached the guard band or
        // while it drives the integrator toward the rail of its own half, and so does a
        // count that is far off
        near_rail = lost_count || integrator < GUARD_LOW[17:0] || integrator >= GUARD_HIGH[17:0]
                    || (run_lost && (early ? integrator < MID : integrator >= MID));
        rail_high = lost_count ? count_short : run_lost ? integrator >= MID : lost_high;

        integrator_change = $signed({2'b00, integrator}) - $signed({2'b00, origin});
        change_magnitude  = integrator_change < 20'sd0 ? -integrator_change : integrator_change;
        delta_magnitude   = step_delta < 7'sd0 ? -step_delta : step_delta;
    end


    // Next state
    logic start_calibration, timed_out;

    always_comb begin
        state_next            = state;
        phase_next            = phase;
        timer_next            = timer;
        length_next           = length;
        bias_count_next       = bias_count;
        n_next                = n;
        band_next             = band;
        a_next                = a;
        b_next                = b;
        sync_next             = sync;
        bit_index_next        = bit_index;
        found_next            = found;
        entry_valid_next      = entry_valid;
        entries_next          = entries;
        store                 = 1'b0;
        store_value           = '0;
        other_value_next      = other_value;
        count_low_next        = count_low;
        count_high_next       = count_high;
        kcal_next             = kcal;
        recip_next            = recip;
        spacing_register_next = spacing_register;
        spacing_unit_next     = spacing_unit;
        spacing_stale_next    = spacing_stale;
        unit_stale_next       = unit_stale;
        far_value_next        = far_value;
        far_distance_next     = far_distance;
        n_cal_next            = n_cal;
        cal_done_next         = cal_done;
        cal_fail_next         = cal_fail;
        timer_lock_next       = timer_lock;
        relock_next           = relock;
        lol_in_row_next       = lol_in_row;
        locked_once_next      = locked_once;
        request_next          = request || (ratio_write && (state == TRACK || state == JUMP));
        request_n_next        = (ratio_write && (state == TRACK || state == JUMP)) ? ratio : request_n;
        jump_value_next       = jump_value;
        jump_band_next        = jump_band;
        jump_spacing_next     = jump_spacing;
        jump_resume_next      = jump_resume;
        jump_move_next        = jump_move;
        single_step_next      = single_step;
        stage_next            = stage;
        origin_next           = origin;
        step_delta_next       = step_delta;
        job_next              = job;
        recip_stale_next      = recip_stale;
        kcal_stale_next       = kcal_stale;
        refine_next           = refine;
        refine_dividend_next  = refine_dividend;
        refine_divisor_next   = refine_divisor;
        start_calibration     = 1'b0;

        filter_load        = 1'b0;
        filter_load_value  = '0;
        filter_shift       = 1'b0;
        filter_shift_value = '0;
        code_offset        = '0;
        gear_set           = 1'b0;
        gear_set_value     = '0;
        lock_clear         = 1'b0;
        lol_event          = 1'b0;

        // Count windows
        case (phase)
            WAIT: begin
                timer_next = timer - 7'd1;
                if (timer == 7'd0) begin
                    phase_next = GATE;
                    timer_next = length - 7'd1;
                end
            end
            GATE: begin
                timer_next = timer - 7'd1;
                if (timer == 7'd0)
                    phase_next = READ;
            end
            READ: begin
                if (count_valid)
                    phase_next = IDLE;
            end
            default: ;
        endcase

        // Timeouts count while a start or a ratio change has not locked
        if (state != OFF && state != FAIL && !lock && !hold && !override && timer_lock != 9'd511)
            timer_lock_next = timer_lock + 9'd1;
        if (lock)
            timer_lock_next = '0;
        timed_out = !override && state != OFF && state != FAIL
                    && timer_lock == (relock ? RELOCK_LIMIT : COLD_LIMIT);

        // Two divider cycles of a staged ratio change, then the new A and B
        if (stage == 2'd1) begin
            a_next     = {n[0], 1'b1};
            b_next     = n[5:2] + 4'd1;
            stage_next = 2'd2;
        end else if (stage == 2'd2) begin
            a_next     = n[1:0];
            b_next     = n[5:2];
            stage_next = 2'd0;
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

            SEARCH: begin
                if (result) begin
                    store       = 1'b1;
                    store_value = length == 7'd16 ? {count, 2'b00} : {1'b0, count, 1'b0};
                    if (count < (length == 7'd16 ? target_16 : target_32))
                        found_next = band;
                    if (bit_index == 3'd0) begin
                        state_next = NEIGHBOUR;
                    end else begin
                        bit_index_next = bit_index - 3'd1;
                        band_next      = (count < (length == 7'd16 ? target_16 : target_32) ? band : found)
                                         | (5'd1 << (bit_index - 3'd1));
                        phase_next     = WAIT;
                        timer_next     = SETTLE_CYCLES - 7'd1;
                        length_next    = bit_index - 3'd1 >= 3'd2 ? 7'd16 : 7'd32;
                    end
                end
            end

            // The band above the search's result or the result itself is counted once
            // if it never was, then the one nearer the target is taken
            NEIGHBOUR: begin
                if (result) begin
                    store       = 1'b1;
                    store_value = {1'b0, count, 1'b0};
                end else if (phase == IDLE) begin
                    if (found == 5'd31 || (lookup_low[11] && lookup_high[11])) begin
                        if (found == 5'd31 || distance_low <= distance_high) begin
                            other_value_next = found == 5'd31 ? lookup_below[10:0] : lookup_high[10:0];
                            band_next        = found;
                        end else begin
                            other_value_next = lookup_low[10:0];
                            band_next        = found + 5'd1;
                        end
                        {far_distance_next, far_value_next} = farthest(band_next, entry_valid, entry_band, entry_value);
                        state_next        = KCAL_LOW;
                        filter_load       = 1'b1;
                        filter_load_value = '0;
                        phase_next        = WAIT;
                        timer_next        = SETTLE_CYCLES - 7'd1;
                        length_next       = 7'd64;
                    end else begin
                        band_next   = lookup_low[11] ? found + 5'd1 : found;
                        phase_next  = WAIT;
                        timer_next  = SETTLE_CYCLES - 7'd1;
                        length_next = 7'd32;
                    end
                end
            end

            KCAL_LOW: begin
                if (result) begin
                    count_low_next    = count;
                    state_next        = KCAL_HIGH;
                    filter_load       = 1'b1;
                    filter_load_value = {10'd1023, 8'd0};
                    phase_next        = WAIT;
                    timer_next        = SETTLE_CYCLES - 7'd1;
                    length_next       = 7'd64;
                end
            end

            // A fine path that moves the count by less than KCAL_MIN can't calibrate
            KCAL_HIGH: begin
                if (result) begin
                    count_high_next = count;
                    if ({1'b0, count} < {1'b0, count_low} + {1'b0, KCAL_FLOOR}) begin
                        state_next    = FAIL;
                        cal_fail_next = 1'b1;
                    end else begin
                        kcal_next        = count - count_low;
                        state_next       = PRESET;
                        recip_stale_next = 1'b1;
                        refine_next      = 1'b0;
                    end
                end
            end

            // The reciprocal of KCAL first, then the preset and the spacing
            PRESET: begin
                if (!recip_stale && !divide_busy && job == NO_JOB) begin
                    if (preset_good) begin
                        filter_load           = 1'b1;
                        filter_load_value     = preset_value;
                        spacing_register_next = spacing;
                        n_cal_next            = n;
                        unit_stale_next       = 1'b1;
                        spacing_stale_next    = far_distance >= 5'd4;
                        a_next                = n[1:0];
                        cal_done_next         = 1'b1;
                        state_next            = SYNC;
                    end else begin
                        state_next    = FAIL;
                        cal_fail_next = 1'b1;
                    end
                end
            end

            // A is back for one cycle before the divider starts
            SYNC: begin
                sync_next         = 1'b0;
                state_next        = TRACK;
                gear_set          = 1'b1;
                gear_set_value    = 3'd0;
                lock_clear        = 1'b1;
            end

            TRACK: begin
                if (timed_out && (relock || locked_once)) begin
                    lol_event         = 1'b1;
                    start_calibration = 1'b1;
                end else if (run_lost || lost_rail || lost_guard || lost_count) begin
                    lol_event        = 1'b1;
                    gear_set         = 1'b1;
                    gear_set_value   = 3'd0;
                    lock_clear       = 1'b1;
                    single_step_next = 1'b0;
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
                end else if (request && !hold && stage == 2'd0) begin
                    request_next = ratio_write;
                    if (delta != 7'sd0) begin
                        if (override || in_band) begin
                            filter_shift       = 1'b1;
                            filter_shift_value = move > 27'sd262143 ? 21'sd262143
                                               : move < -27'sd262143 ? -21'sd262143 : move[20:0];
                            code_offset        = half_kick;
                            n_next             = request_n;
                            a_next             = staged ? 2'd3 : request_n[1:0];
                            b_next             = staged ? b - 4'd1 : request_n[5:2];
                            stage_next         = staged ? 2'd1 : 2'd0;
                            gear_set           = 1'b1;
                            gear_set_value     = resume_gear;
                            lock_clear         = 1'b1;
                            single_step_next   = lock && !override;
                            origin_next        = integrator;
                            step_delta_next    = delta;
                        end else begin
                            state_next        = JUMP;
                            lock_clear        = 1'b1;
                            jump_value_next   = landing;
                            jump_band_next    = band;
                            jump_spacing_next = spacing_new;
                            jump_resume_next  = resume_gear;
                            jump_move_next    = move > 27'sd524287 ? 27'sd524287 : move < -27'sd524287 ? -27'sd524287 : move;
                            single_step_next  = 1'b0;
                        end
                        relock_next     = 1'b1;
                        timer_lock_next = '0;
                    end
                end

                // KCAL from the integrator's settled change after a single step
                if (lock && !lock_previous) begin
                    locked_once_next = 1'b1;
                    lol_in_row_next  = 1'b0;
                    relock_next      = 1'b0;
                    single_step_next = 1'b0;
                    if (single_step && integrator_change != 20'sd0 && (integrator_change < 20'sd0) == step_delta[6]) begin
                        refine_next          = 1'b1;
                        refine_dividend_next = change_magnitude[17:0];
                        refine_divisor_next  = delta_magnitude[3:0];
                    end
                end
            end

            // Whole band spacings until the fine code is back near mid scale
            JUMP: begin
                if (timed_out) begin
                    lol_event         = 1'b1;
                    start_calibration = 1'b1;
                end else if (jump_value > $signed({9'd0, MID + {1'b0, jump_spacing[17:1]}}) && jump_band != 5'd31) begin
                    jump_value_next = jump_value - $signed({9'd0, jump_spacing});
                    jump_band_next  = jump_band + 5'd1;
                end else if (jump_value < $signed({9'd0, MID - {1'b0, jump_spacing[17:1]}}) && jump_band != 5'd0) begin
                    jump_value_next = jump_value + $signed({9'd0, jump_spacing});
                    jump_band_next  = jump_band - 5'd1;
                end else begin
                    state_next        = TRACK;
                    band_next         = jump_band;
                    filter_load       = 1'b1;
                    filter_load_value = jump_value < 27'sd0 ? 18'd0 : jump_value > 27'sd262143 ? TOP : jump_value[17:0];
                    code_offset       = jump_kick;
                    n_next            = request_n;
                    a_next            = staged ? 2'd3 : request_n[1:0];
                    b_next            = staged ? b - 4'd1 : request_n[5:2];
                    stage_next        = staged ? 2'd1 : 2'd0;
                    gear_set          = 1'b1;
                    gear_set_value    = jump_gear;
                    lock_clear        = 1'b1;
                end
            end

            default: ;
        endcase

        // A ratio written while calibrating starts the calibration again
        if (ratio_write && state >= SEARCH && state <= SYNC) begin
            start_calibration = 1'b1;
            timer_lock_next   = '0;
        end

        // A start that has not locked in time fails
        if (timed_out && !relock && !(locked_once && (state == TRACK || state == JUMP))) begin
            start_calibration = 1'b0;
            state_next        = FAIL;
            cal_fail_next     = 1'b1;
            sync_next         = 1'b1;
            phase_next        = IDLE;
            lock_clear        = 1'b1;
        end

        // Calibration: N is taken here, the band search starts at mid band and mid fine with A = 0
        if (start_calibration) begin
            stage_next        = 2'd0;
            if (timed_out || locked_once)
                timer_lock_next = '0;
            locked_once_next  = 1'b0;
            spacing_stale_next = 1'b0;
            state_next        = SEARCH;
            n_next            = ratio;
            relock_next       = 1'b0;
            lol_in_row_next   = 1'b0;
            request_next      = 1'b0;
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
            found_next        = '0;
            bit_index_next    = 3'd4;
            entry_valid_next  = '0;
            entries_next      = '0;
            cal_done_next     = 1'b0;
            single_step_next  = 1'b0;
            phase_next        = WAIT;
            timer_next        = SETTLE_CYCLES - 7'd1;
            length_next       = 7'd16;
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
            stage_next    = 2'd0;
            state_next    = OFF;
            sync_next     = 1'b1;
            phase_next    = IDLE;
            lock_clear    = 1'b1;
            cal_done_next = 1'b0;
            request_next  = 1'b0;
        end else if (state == OFF || restart) begin
            state_next      = BIAS;
            bias_count_next = '0;
            n_next          = ratio;
            a_next          = ratio[1:0];
            b_next          = ratio[5:2];
            sync_next       = 1'b1;
            phase_next      = IDLE;
            lock_clear      = 1'b1;
            cal_done_next   = 1'b0;
            cal_fail_next   = 1'b0;
            request_next    = 1'b0;
            relock_next      = 1'b0;
            lol_in_row_next  = 1'b0;
            locked_once_next = 1'b0;
            timer_lock_next  = '0;
        end

        if (store) begin
            entry_valid_next = entry_valid | (6'd1 << entries);
            entries_next     = entries + 3'd1;
        end

        // The spacing per unit of N follows every new spacing
        if (unit_stale) begin
            spacing_unit_next = unit_product[30:12];
            unit_stale_next   = 1'b0;
        end

        // Divisions, one at a time
        if (divide_done) begin
            job_next = NO_JOB;
            case (job)
                RECIP_FROM_KCAL: if (!divide_overflow) recip_next = divide_quotient;
                REFINE: begin
                    // Taken only within a quarter of the old value
                    if (!divide_overflow && divide_quotient >= recip - {2'd0, recip[19:2]}
                        && divide_quotient <= recip + {2'd0, recip[19:2]}) begin
                        recip_next      = divide_quotient;
                        kcal_stale_next = 1'b1;
                        n_cal_next      = n;
                    end
                end
                KCAL_FROM_RECIP: if (!divide_overflow) kcal_next = divide_quotient[8:0];
                SPACING: begin
                    // The quotient is four times the spacing in counts at M = 64, doubled
                    if (!divide_overflow && far_spacing[31:25] == 7'd0) begin
                        spacing_register_next = far_spacing[24:7];
                        unit_stale_next       = 1'b1;
                    end
                end
                default: ;
            endcase
        end
        if (kcal_write) begin
            kcal_next        = written[8:0] < KCAL_FLOOR ? KCAL_FLOOR : written[8:0];
            recip_stale_next = 1'b1;
            n_cal_next       = n;
        end

        divide_start    = 1'b0;
        divide_dividend = 23'd4194304;
        divide_divisor  = {11'd0, kcal_next};
        if (job_next == NO_JOB && !divide_busy) begin
            if (recip_stale_next) begin
                divide_start     = 1'b1;
                job_next         = RECIP_FROM_KCAL;
                recip_stale_next = 1'b0;
            end else if (kcal_stale_next) begin
                divide_start    = 1'b1;
                divide_divisor  = recip_next;
                job_next        = KCAL_FROM_RECIP;
                kcal_stale_next = 1'b0;
            end else if (spacing_stale_next && !unit_stale_next) begin
                divide_start       = 1'b1;
                divide_dividend    = {far_dividend[21:0], 1'b0};
                divide_divisor     = far_divisor;
                job_next           = SPACING;
                spacing_stale_next = 1'b0;
            end else if (refine_next) begin
                divide_start    = 1'b1;
                divide_dividend = {5'd0, refine_dividend_next};
                divide_divisor  = {16'd0, refine_divisor_next};
                job_next        = REFINE;
                refine_next     = 1'b0;
            end
        end
    end

    // Registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= RESET_ENABLE ? BIAS : OFF;
            phase            <= IDLE;
            timer            <= '0;
            length           <= 7'd16;
            bias_count       <= '0;
            n                <= N_RESET;
            band             <= BAND_RESET;
            a                <= N_RESET[1:0];
            b                <= N_RESET[5:2];
            sync             <= 1'b1;
            bit_index        <= 3'd4;
            found            <= '0;
            entry_valid      <= '0;
            entries          <= '0;
            other_value      <= '0;
            count_low        <= '0;
            count_high       <= '0;
            kcal             <= KCAL_RESET;
            recip            <= RECIP_RESET;
            spacing_register <= '0;
            spacing_unit     <= '0;
            spacing_stale    <= 1'b0;
            unit_stale       <= 1'b0;
            far_value        <= '0;
            far_distance     <= '0;
            n_cal            <= N_RESET;
            recip_here       <= RECIP_RESET;
            cal_done         <= 1'b0;
            cal_fail         <= 1'b0;
            timer_lock       <= '0;
            relock           <= 1'b0;
            lol_in_row       <= 1'b0;
            locked_once      <= 1'b0;
            lock_previous    <= 1'b0;
            request          <= 1'b0;
            request_n        <= N_RESET;
            jump_value       <= '0;
            jump_band        <= '0;
            jump_spacing     <= '0;
            jump_resume      <= '0;
            jump_move        <= '0;
            single_step      <= 1'b0;
            stage            <= 2'd0;
            origin           <= '0;
            step_delta       <= '0;
            job              <= NO_JOB;
            recip_stale      <= 1'b0;
            kcal_stale       <= 1'b0;
            refine           <= 1'b0;
            refine_dividend  <= '0;
            refine_divisor   <= '0;
            entry_band       <= '0;
            entry_value      <= '0;
        end else begin
            state            <= state_next;
            phase            <= phase_next;
            timer            <= timer_next;
            length           <= length_next;
            bias_count       <= bias_count_next;
            n                <= n_next;
            band             <= band_next;
            a                <= a_next;
            b                <= b_next;
            sync             <= sync_next;
            bit_index        <= bit_index_next;
            found            <= found_next;
            entry_valid      <= entry_valid_next;
            entries          <= entries_next;
            other_value      <= other_value_next;
            count_low        <= count_low_next;
            count_high       <= count_high_next;
            kcal             <= kcal_next;
            recip            <= recip_next;
            spacing_register <= spacing_register_next;
            spacing_unit     <= spacing_unit_next;
            spacing_stale    <= spacing_stale_next;
            unit_stale       <= unit_stale_next;
            far_value        <= far_value_next;
            far_distance     <= far_distance_next;
            n_cal            <= n_cal_next;
            recip_here       <= recip_product[35:16];
            cal_done         <= cal_done_next;
            cal_fail         <= cal_fail_next;
            timer_lock       <= timer_lock_next;
            relock           <= relock_next;
            lol_in_row       <= lol_in_row_next;
            locked_once      <= locked_once_next;
            lock_previous    <= lock;
            request          <= request_next;
            request_n        <= request_n_next;
            jump_value       <= jump_value_next;
            jump_band        <= jump_band_next;
            jump_spacing     <= jump_spacing_next;
            jump_resume      <= jump_resume_next;
            jump_move        <= jump_move_next;
            single_step      <= single_step_next;
            stage            <= stage_next;
            origin           <= origin_next;
            step_delta       <= step_delta_next;
            job              <= job_next;
            recip_stale      <= recip_stale_next;
            kcal_stale       <= kcal_stale_next;
            refine           <= refine_next;
            refine_dividend  <= refine_dividend_next;
            refine_divisor   <= refine_divisor_next;
            if (store) begin
                entry_band[entries]  <= band;
                entry_value[entries] <= store_value;
            end
        end
    end

    assign dco_en = state != OFF;
    // The decision after the short staged cycle is not a phase error
    // N at which kcal was counted or refined
    assign kcal_ratio = n_cal;

    assign track  = (state == TRACK || state == JUMP) && !hold && stage != 2'd2;

endmodule
