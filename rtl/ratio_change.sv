// Ratio change in tracking. A RATIO write is queued and taken at the next tracking
// cycle: the new A and B load with the integrator moved by dN times the fine steps per
// unit of N at the present code, and the loop resumes at the gear that the expected
// residual asks for. A
// move that would leave the guard band jumps instead, one stored band spacing a
// cycle until the fine code is back near mid scale, and lands band, fine, A and B
// of the N it was planned for; a write during the jump waits for the landing.

module ratio_change #(
    parameter int RESET_RATIO = 28,
    parameter int GUARD       = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        ratio_write,
    input  logic [5:0]  ratio,
    input  logic        tracking,
    input  logic        change_take,
    input  logic        jump_active,
    input  logic        lock_rise,
    input  logic        lost,
    input  logic        clear,
    input  logic        disable_request,
    input  logic        restart_request,
    input  logic        override,
    input  logic        lock,
    input  logic        unsettled,
    input  logic [2:0]  gear,
    input  logic [17:0] integrator,
    input  logic [4:0]  band,
    input  logic [5:0]  n,
    input  logic [3:0]  b,
    input  logic [19:0] recip,
    input  logic [19:0] recip_here,
    input  logic [18:0] spacing_unit,
    input  logic        refined,
    input  logic        refined_here,
    input  logic        fitted,

    output logic        request,
    output logic [1:0]  stage,
    output logic        change_start,
    output logic        change_jump,
    output logic        land,
    output logic [5:0]  n_value,
    output logic [1:0]  a_value,
    output logic [3:0]  b_value,
    output logic [2:0]  gear_value,
    output logic signed [20:0] shift_value,
    output logic [17:0] load_value,
    output logic signed [20:0] offset_value,
    output logic [4:0]  land_band,
    output logic        stage_apply,
    output logic [1:0]  stage_a,
    output logic [3:0]  stage_b,
    output logic        refine_request,
    output logic [17:0] refine_dividend,
    output logic [3:0]  refine_divisor,
    output logic [6:0]  refine_sum,
    output logic [17:0] refine_code
);

    localparam logic [5:0]  N_RESET = RESET_RATIO;
    localparam logic [17:0] MID     = 18'd131072;
    localparam logic [17:0] TOP     = 18'd262143;
    localparam logic signed [26:0] GUARD_LOW  = GUARD * 256;
    localparam logic signed [26:0] GUARD_HIGH = (1024 - GUARD) * 256;

    // K_P after a refinement of KCAL, as a power-of-two share of the move: in the band
    // where it was refined, and in any other band
    localparam int SHARE_HERE      = 6;
    localparam int SHARE_ELSEWHERE = 5;

    // The lowest gear whose K_P (256, 64, 16, 4, 1 fine steps) is at least twice the residual
    function automatic logic [2:0] gear_for(input logic [15:0] twice);
        if (twice > 16'd64)
            gear_for = 3'd0;
        else if (twice > 16'd16)
            gear_for = 3'd1;
        else if (twice > 16'd4)
            gear_for = 3'd2;
        else if (twice > 16'd1)
            gear_for = 3'd3;
        else
            gear_for = 3'd4;
    endfunction

    logic        request_next;
    logic [5:0]  request_n, request_n_next;
    logic [5:0]  jump_n, jump_n_next, target_n;
    logic        jump_unsettled, jump_unsettled_next;
    logic signed [26:0] jump_value, jump_value_next;
    logic [4:0]  jump_band, jump_band_next;
    logic [17:0] jump_spacing, jump_spacing_next;
    logic [15:0] jump_twice, jump_twice_next;
    logic signed [26:0] jump_move, jump_move_next;
    logic        single_step, single_step_next;
    logic [1:0]  stage_next;
    logic        staged;
    logic [17:0] origin, origin_next;
    logic signed [6:0] step_delta, step_delta_next;

    logic signed [6:0]  delta;
    logic signed [26:0] move, move_magnitude, landing;
    logic signed [20:0] half_kick, jump_kick;
    logic [15:0] move_whole;
    logic [35:0] residual_product;
    logic [15:0] twice_residual, band_twice, jump_twice_step, net_twice, land_twice;
    logic signed [26:0] net_change, net_magnitude;
    logic [35:0] net_product;
    logic [2:0]  resume_gear, jump_gear, start_gear, land_gear;
    logic signed [26:0] resume_margin, jump_distance;
    logic [24:0] spacing_at_request;
    logic [17:0] spacing_new;
    logic        in_band;
    logic signed [19:0] integrator_change, change_magnitude;
    logic signed [6:0]  delta_magnitude;

    always_comb begin
        spacing_at_request = {6'd0, spacing_unit} * {19'd0, request_n};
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

        // Resume at the gear whose K_P is at least twice the expected residual. In the band
        // that is KCAL's share of the move, a whole count of KCAL before its first refinement
        // (or after a write of KCAL). A refinement leaves about 1 % of the move, up to 3 % in
        // its own band and 4.5 % in another, so K_P must then cover 1/64 of the move there and
        // 1/32 elsewhere. A jump moves the code by the move less the band
        // spacings it crosses, both in KCAL's units, so KCAL's share is that of the net
        // change of the code; the error of the stored spacing adds for each band crossed, a
        // quarter of a count at M = 64 from the period-linear fit or half a count from the
        // neighbour's count alone.
        residual_product = {20'd0, move_whole} * {16'd0, recip};
        twice_residual   = refined_here ? move_whole >> SHARE_HERE : refined ? move_whole >> SHARE_ELSEWHERE
                                        : {1'b0, residual_product[35:21]};
        net_change       = jump_value - $signed({9'd0, origin});
        net_magnitude    = net_change[26] ? -net_change : net_change;
        net_product      = {20'd0, net_magnitude[23:8]} * {16'd0, recip};
        net_twice        = refined ? {4'd0, net_product[35:24]} : {1'b0, net_product[35:21]};
        land_twice       = net_twice + jump_twice < net_twice ? 16'hffff : net_twice + jump_twice;
        band_twice       = fitted ? {9'd0, recip[19:13]} : {8'd0, recip[19:12]};
        jump_twice_step  = jump_twice + band_twice < jump_twice ? 16'hffff : jump_twice + band_twice;
        resume_gear      = gear_for(twice_residual);

        // A landing nearer a rail than the resume gear's K_P would clamp its steps
        // one-sided and walk the integrator into the rail, so it jumps instead
        resume_margin = 27'sd65536 >>> {resume_gear, 1'b0};
        in_band       = landing >= GUARD_LOW + resume_margin && landing < GUARD_HIGH - resume_margin;
        jump_distance = jump_value < $signed({9'd0, MID}) ? jump_value - GUARD_LOW : GUARD_HIGH - jump_value;
        // High gear next to a rail would clamp its steps one-sided, so a landing within its
        // K_P of the guard band takes gear 1
        jump_gear     = gear_for(land_twice) != 3'd0 || jump_distance >= 27'sd65536 ? gear_for(land_twice) : 3'd1;

        // For an odd B the swallow counter reloads its low half one pout period after
        // this edge, so a B that loads here would stretch the present cycle by four DCO
        // cycles (23 to 24 makes it 27 long). From B = 5 to 6 with A = 0 or 1 the change
        // goes in three steps, each of which counts the same on either side of a logic
        // edge: a cycle of 19 (A = 3, B = 4), one of 29 or 31 (A = 1 or 3, B = 7), then
        // the new N. The divider edge after the short cycle comes five or six DCO cycles
        // early, so that decision is skipped.
        target_n = jump_active ? jump_n : request_n;
        staged   = b[0] && target_n[5:2] == b + 4'd1 && !target_n[1];

        // A change that starts before the one before it has locked starts from a code that
        // has not settled, so it keeps the present gear where that is the higher one
        start_gear = unsettled && gear < resume_gear ? gear : resume_gear;
        land_gear  = jump_unsettled && gear < jump_gear ? gear : jump_gear;

        integrator_change = $signed({2'b00, integrator}) - $signed({2'b00, origin});
        change_magnitude  = integrator_change < 20'sd0 ? -integrator_change : integrator_change;
        delta_magnitude   = step_delta < 7'sd0 ? -step_delta : step_delta;
    end

    always_comb begin
        request_next      = request || (ratio_write && tracking);
        request_n_next    = (ratio_write && tracking) ? ratio : request_n;
        jump_value_next   = jump_value;
        jump_n_next       = jump_n;
        jump_unsettled_next = jump_unsettled;
        jump_band_next    = jump_band;
        jump_spacing_next = jump_spacing;
        jump_twice_next   = jump_twice;
        jump_move_next    = jump_move;
        single_step_next  = single_step;
        stage_next        = stage;
        origin_next       = origin;
        step_delta_next   = step_delta;

        change_start    = 1'b0;
        change_jump     = 1'b0;
        land            = 1'b0;
        n_value         = target_n;
        a_value         = staged ? 2'd3 : target_n[1:0];
        b_value         = staged ? b - 4'd1 : target_n[5:2];
        gear_value      = start_gear;
        shift_value     = move > 27'sd262143 ? 21'sd262143 : move < -27'sd262143 ? -21'sd262143 : move[20:0];
        load_value      = jump_value < 27'sd0 ? 18'd0 : jump_value > 27'sd262143 ? TOP : jump_value[17:0];
        offset_value    = half_kick;
        land_band       = jump_band;
        refine_request  = 1'b0;
        refine_dividend = change_magnitude[17:0];
        refine_divisor  = delta_magnitude[3:0];
        refine_sum      = {n, 1'b0} - step_delta;
        refine_code     = 18'($signed({2'b00, origin}) + (integrator_change >>> 1));

        // Two divider cycles of a staged ratio change, then the new A and B
        stage_apply = stage != 2'd0;
        stage_a     = stage == 2'd1 ? {n[0], 1'b1} : n[1:0];
        stage_b     = stage == 2'd1 ? n[5:2] + 4'd1 : n[5:2];
        if (stage == 2'd1)
            stage_next = 2'd2;
        else if (stage == 2'd2)
            stage_next = 2'd0;

        // A queued change from tracking
        if (change_take) begin
            request_next = ratio_write;
            if (delta != 7'sd0) begin
                change_start = 1'b1;
                if (override || in_band) begin
                    stage_next       = staged ? 2'd1 : 2'd0;
                    single_step_next = lock && !override;
                    origin_next      = integrator;
                    step_delta_next  = delta;
                end else begin
                    change_jump       = 1'b1;
                    jump_n_next       = request_n;
                    jump_unsettled_next = unsettled;
                    jump_value_next   = landing;
                    jump_band_next    = band;
                    jump_spacing_next = spacing_new;
                    jump_twice_next   = '0;
                    origin_next       = integrator;
                    jump_move_next    = move > 27'sd524287 ? 27'sd524287 : move < -27'sd524287 ? -27'sd524287 : move;
                    single_step_next  = 1'b0;
                end
            end
        end

        // Whole band spacings until the fine code is back near mid scale
        if (jump_active) begin
            if (jump_value > $signed({9'd0, MID + {1'b0, jump_spacing[17:1]}}) && jump_band != 5'd31) begin
                jump_value_next = jump_value - $signed({9'd0, jump_spacing});
                jump_band_next  = jump_band + 5'd1;
                jump_twice_next = jump_twice_step;
            end else if (jump_value < $signed({9'd0, MID - {1'b0, jump_spacing[17:1]}}) && jump_band != 5'd0) begin
                jump_value_next = jump_value + $signed({9'd0, jump_spacing});
                jump_band_next  = jump_band - 5'd1;
                jump_twice_next = jump_twice_step;
            end else begin
                land         = 1'b1;
                gear_value   = land_gear;
                offset_value = jump_kick;
                stage_next   = staged ? 2'd1 : 2'd0;
            end
        end

        // KCAL from the integrator's settled change after a single step
        if (lock_rise) begin
            single_step_next = 1'b0;
            if (single_step && integrator_change != 20'sd0 && (integrator_change < 20'sd0) == step_delta[6])
                refine_request = 1'b1;
        end

        if (lost)
            single_step_next = 1'b0;

        if (clear) begin
            stage_next       = 2'd0;
            request_next     = 1'b0;
            single_step_next = 1'b0;
        end

        if (disable_request) begin
            stage_next   = 2'd0;
            request_next = 1'b0;
        end else if (restart_request) begin
            request_next = 1'b0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            request      <= 1'b0;
            request_n    <= N_RESET;
            jump_n       <= N_RESET;
            jump_unsettled <= 1'b0;
            jump_value   <= '0;
            jump_band    <= '0;
            jump_spacing <= '0;
            jump_twice   <= '0;
            jump_move    <= '0;
            single_step  <= 1'b0;
            stage        <= 2'd0;
            origin       <= '0;
            step_delta   <= '0;
        end else begin
            request      <= request_next;
            request_n    <= request_n_next;
            jump_n       <= jump_n_next;
            jump_unsettled <= jump_unsettled_next;
            jump_value   <= jump_value_next;
            jump_band    <= jump_band_next;
            jump_spacing <= jump_spacing_next;
            jump_twice   <= jump_twice_next;
            jump_move    <= jump_move_next;
            single_step  <= single_step_next;
            stage        <= stage_next;
            origin       <= origin_next;
            step_delta   <= step_delta_next;
        end
    end

endmodule
