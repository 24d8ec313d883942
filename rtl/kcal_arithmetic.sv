// KCAL and the arithmetic that follows from it. One count at M = 64 at a fine rail
// and the chosen band's count from the search at mid fine give a first KCAL, its
// reciprocal (fine steps per unit of N), the fine preset and the band spacing. The
// first lock is an exact count (16 N at the locked code), so there KCAL is taken again
// from the lock and the rail count alone, and the spacing follows it; a single step
// from lock to lock refines the reciprocal from the integrator's settled change. Each
// reciprocal keeps the ratio and code it was taken at, from which the ratio change
// carries it to the present code and N. Divisions run one at a time on a shared divider.

module kcal_arithmetic #(
    parameter int RESET_RATIO = 28,
    parameter int RESET_KCAL  = 28,
    parameter int GUARD       = 32,
    parameter int KCAL_MIN    = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  n,
    input  logic [4:0]  band,
    input  logic [8:0]  count,
    input  logic        measure_take,
    input  logic        top,
    input  logic [10:0] mid_value,
    input  logic        lock_fit,
    input  logic [17:0] integrator,
    input  logic        preset_take,
    input  logic        calibration_start,
    input  logic        refine_request,
    input  logic [17:0] refine_dividend_value,
    input  logic [3:0]  refine_divisor_value,
    input  logic [6:0]  refine_sum_value,
    input  logic [17:0] refine_code_value,
    input  logic        kcal_write,
    input  logic [15:0] written,
    input  logic [10:0] other_value,
    input  logic [10:0] far_value,
    input  logic [4:0]  far_distance,

    output logic        too_small,
    output logic        ready,
    output logic        preset_good,
    output logic [17:0] preset_value,
    output logic [8:0]  kcal,
    output logic [5:0]  kcal_ratio,
    output logic [19:0] recip,
    output logic [19:0] recip_here,
    output logic [18:0] spacing_unit,
    output logic        refined,
    output logic        refined_here,
    output logic        fitted
);

    // Divisions
    localparam logic [2:0] NO_JOB          = 3'd0;
    localparam logic [2:0] RECIP_FROM_KCAL = 3'd1;
    localparam logic [2:0] REFINE          = 3'd2;
    localparam logic [2:0] KCAL_FROM_RECIP = 3'd3;
    localparam logic [2:0] SPACING         = 3'd4;
    localparam logic [2:0] LOCK_POINT      = 3'd5;

    localparam logic [5:0]  N_RESET     = RESET_RATIO;
    localparam logic [8:0]  KCAL_RESET  = RESET_KCAL;
    localparam logic [8:0]  KCAL_FLOOR  = KCAL_MIN;
    localparam logic [19:0] RECIP_RESET = (1 << 22) / RESET_KCAL;
    localparam logic [17:0] TOP         = 18'd262143;
    localparam logic [17:0] MID         = 18'd131072;
    localparam logic signed [26:0] GUARD_LOW  = GUARD * 256;
    localparam logic signed [26:0] GUARD_HIGH = (1024 - GUARD) * 256;

    // 65536 / N, for the spacing per unit of N
    function automatic logic [12:0] inverse(input logic [5:0] ratio);
        case (ratio)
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

    logic [8:0]  count_low, count_low_next, count_high, count_high_next;
    logic [17:0] spacing_register, spacing_register_next;
    logic [8:0]  kcal_next;
    logic [19:0] recip_next;
    logic [18:0] spacing_unit_next;
    logic [5:0]  n_cal, n_cal_next;
    logic [2:0]  job, job_next;
    logic        spacing_stale, spacing_stale_next, unit_stale, unit_stale_next;
    logic        recip_stale, recip_stale_next, kcal_stale, kcal_stale_next, refine, refine_next;
    logic [17:0] refine_dividend, refine_dividend_next;
    logic [3:0]  refine_divisor, refine_divisor_next;
    logic [6:0]  refine_sum, refine_sum_next, recip_sum, recip_sum_next;
    logic [17:0] refine_code, refine_code_next, recip_code, recip_code_next;
    logic [4:0]  refine_band, refine_band_next;
    logic        refined_next, fitted_next;
    logic        refit, refit_next, respace, respace_next, fit_pending, fit_pending_next;
    logic [8:0]  measured, measured_next;
    logic        measured_top, measured_top_next;

    logic        divide_start, divide_busy, divide_done, divide_overflow;
    logic [22:0] divide_dividend;
    logic [19:0] divide_divisor, divide_quotient;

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

    logic [10:0] target_64;
    logic [28:0] preset_product;
    logic [11:0] spacing_counts;
    logic [31:0] spacing_product;
    logic [17:0] spacing;
    logic [30:0] unit_product;
    logic signed [26:0] steps_scaled;
    logic signed [40:0] recip_product;
    logic [9:0]  mid_twice;
    logic [11:0] far_difference;
    logic [22:0] far_dividend;
    logic [19:0] far_divisor;
    logic [31:0] far_spacing;
    logic [12:0] other_rail;
    logic [8:0]  other_clamped;
    logic [9:0]  rail_span, fit_counts, other_fitted;
    logic [17:0] fit_distance;
    logic        fit_usable;

    always_comb begin
        target_64 = {1'b0, n, 4'b0000};

        // Fine preset by interpolation between the two rail counts, 1/256 steps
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

        // The fine step is a fixed share of its band's centre frequency, so within a band the fine steps per
        // unit of N stay the same and across bands they fall as 1/N. With recip taken at ratio recip_sum / 2
        // and code recip_code, that gives (recip N_ref + code - code_ref) / N at the present code and N.
        steps_scaled  = $signed({7'd0, recip} * {13'd0, recip_sum}) / 27'sd2
                        + $signed({9'd0, integrator}) - $signed({9'd0, recip_code});
        recip_product = steps_scaled * $signed({1'b0, inverse(n)});

        // Period-linear slope from the chosen band's mid count (twice, from the rail counts) to
        // the farthest stored band: a spacing of c (c - c_far) / (c_far d) counts a band
        mid_twice       = {1'b0, count_low} + {1'b0, count_high};
        far_difference  = {2'd0, mid_twice} > {far_value, 1'b0} ? {2'd0, mid_twice} - {far_value, 1'b0}
                                                                 : {far_value, 1'b0} - {2'd0, mid_twice};
        far_dividend    = {3'd0, mid_twice} * {11'd0, far_difference};
        far_divisor     = {9'd0, far_value} * {15'd0, far_distance};
        far_spacing     = {12'd0, divide_quotient} * {12'd0, recip};

        // The rail count and the mid count (twice, less the rail count) stand for the two
        // rail counts. A fine path that moves the count by less than KCAL_MIN can't calibrate.
        other_rail    = {1'b0, mid_value, 1'b0} - {4'd0, count};
        other_clamped = other_rail[12] ? 9'd0 : other_rail[11:9] != 3'd0 ? 9'd511 : other_rail[8:0];
        rail_span     = top ? {1'b0, count} - {1'b0, other_clamped} : {1'b0, other_clamped} - {1'b0, count};
        too_small     = rail_span[9] || rail_span < {1'b0, KCAL_FLOOR};

        // From the lock: the code's distance from the rail that was counted and the count's
        // distance from 16 N, both positive when the lock lies inside the band
        fit_distance = measured_top ? 18'd261888 - integrator : integrator;
        fit_counts   = measured_top ? {1'b0, measured} - {1'b0, target_64[8:0]} : {1'b0, target_64[8:0]} - {1'b0, measured};
        fit_usable   = !fit_counts[9] && fit_counts >= {1'b0, KCAL_FLOOR} / 10'd2 && fit_distance >= 18'd32768
                       && (measured_top ? integrator <= 18'd261888 : 1'b1);
        ready     = !recip_stale && !divide_busy && job == NO_JOB;
    end

    always_comb begin
        count_low_next        = count_low;
        count_high_next       = count_high;
        kcal_next             = kcal;
        recip_next            = recip;
        spacing_register_next = spacing_register;
        spacing_unit_next     = spacing_unit;
        spacing_stale_next    = spacing_stale;
        unit_stale_next       = unit_stale;
        n_cal_next            = n_cal;
        job_next              = job;
        recip_stale_next      = recip_stale;
        kcal_stale_next       = kcal_stale;
        refine_next           = refine;
        refine_dividend_next  = refine_dividend;
        refine_divisor_next   = refine_divisor;
        refine_sum_next       = refine_sum;
        refine_code_next      = refine_code;
        recip_sum_next        = recip_sum;
        recip_code_next       = recip_code;
        refine_band_next      = refine_band;
        refined_next          = refined;
        fitted_next           = fitted;
        refit_next            = refit;
        respace_next          = respace;
        fit_pending_next      = fit_pending;
        other_fitted          = '0;
        measured_next         = measured;
        measured_top_next     = measured_top;

        // Counts, the preset and the spacing
        if (measure_take) begin
            count_low_next    = top ? other_clamped : count;
            count_high_next   = top ? count : other_clamped;
            measured_next     = count;
            measured_top_next = top;
            if (!too_small) begin
                kcal_next        = rail_span[8:0];
                recip_stale_next = 1'b1;
                refine_next      = 1'b0;
                refined_next     = 1'b0;
                refit_next       = 1'b0;
                fit_pending_next = 1'b0;
            end
        end
        if (lock_fit && fit_usable)
            refit_next = 1'b1;
        if (preset_take) begin
            spacing_register_next = spacing;
            n_cal_next            = n;
            recip_sum_next        = {n, 1'b0};
            recip_code_next       = preset_value;
            unit_stale_next       = 1'b1;
            spacing_stale_next    = far_distance >= 5'd4;
            fitted_next           = 1'b0;
        end
        if (refine_request) begin
            refine_next          = 1'b1;
            refine_dividend_next = refine_dividend_value;
            refine_divisor_next  = refine_divisor_value;
            refine_sum_next      = refine_sum_value;
            refine_code_next     = refine_code_value;
        end
        if (calibration_start) begin
            spacing_stale_next = 1'b0;
            refit_next         = 1'b0;
            fit_pending_next   = 1'b0;
            respace_next       = 1'b0;
        end

        // After a KCAL from the lock the other rail count follows it, then the spacing
        if (respace) begin
            spacing_register_next = spacing;
            unit_stale_next       = 1'b1;
            spacing_stale_next    = far_distance >= 5'd4;
            fitted_next           = 1'b0;
            respace_next          = 1'b0;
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
                    // Taken only within a quarter of the value that the last one predicts here
                    if (!divide_overflow && divide_quotient >= recip_here - {2'd0, recip_here[19:2]}
                        && divide_quotient <= recip_here + {2'd0, recip_here[19:2]}) begin
                        recip_next      = divide_quotient;
                        kcal_stale_next = 1'b1;
                        n_cal_next      = n;
                        recip_sum_next  = refine_sum;
                        recip_code_next = refine_code;
                        refine_band_next = band;
                        refined_next    = 1'b1;
                    end
                end
                KCAL_FROM_RECIP: begin
                    if (!divide_overflow)
                        kcal_next = divide_quotient[8:0];
                    if (fit_pending) begin
                        fit_pending_next = 1'b0;
                        other_fitted     = measured_top ? {1'b0, measured} - {1'b0, divide_quotient[8:0]}
                                                        : {1'b0, measured} + {1'b0, divide_quotient[8:0]};
                        if (!other_fitted[9]) begin
                            if (measured_top)
                                count_low_next = other_fitted[8:0];
                            else
                                count_high_next = other_fitted[8:0];
                            respace_next = 1'b1;
                        end
                    end
                end
                // Taken only within a factor of two of the first KCAL
                LOCK_POINT: begin
                    if (!divide_overflow && divide_quotient >= {1'b0, recip[19:1]} && divide_quotient[19] == 1'b0
                        && divide_quotient <= {recip[18:0], 1'b0}) begin
                        recip_next       = divide_quotient;
                        kcal_stale_next  = 1'b1;
                        fit_pending_next = 1'b1;
                        n_cal_next       = n;
                        recip_sum_next   = {n, 1'b0};
                        recip_code_next  = integrator;
                    end
                end
                SPACING: begin
                    // The quotient is four times the spacing in counts at M = 64, doubled
                    if (!divide_overflow && far_spacing[31:25] == 7'd0) begin
                        spacing_register_next = far_spacing[24:7];
                        unit_stale_next       = 1'b1;
                        fitted_next           = 1'b1;
                    end
                end
                default: ;
            endcase
        end
        if (kcal_write) begin
            kcal_next        = written[8:0] < KCAL_FLOOR ? KCAL_FLOOR : written[8:0];
            recip_stale_next = 1'b1;
            n_cal_next       = n;
            recip_sum_next   = {n, 1'b0};
            recip_code_next  = integrator;
            refined_next     = 1'b0;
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
            end else if (refit_next) begin
                divide_start    = 1'b1;
                divide_dividend = {1'b0, fit_distance, 4'd0};
                divide_divisor  = {10'd0, fit_counts};
                job_next        = LOCK_POINT;
                refit_next      = 1'b0;
            end else if (refine_next) begin
                divide_start    = 1'b1;
                divide_dividend = {5'd0, refine_dividend_next};
                divide_divisor  = {16'd0, refine_divisor_next};
                job_next        = REFINE;
                refine_next     = 1'b0;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_low        <= '0;
            count_high       <= '0;
            kcal             <= KCAL_RESET;
            recip            <= RECIP_RESET;
            spacing_register <= '0;
            spacing_unit     <= '0;
            spacing_stale    <= 1'b0;
            unit_stale       <= 1'b0;
            n_cal            <= N_RESET;
            recip_here       <= RECIP_RESET;
            job              <= NO_JOB;
            recip_stale      <= 1'b0;
            kcal_stale       <= 1'b0;
            refine           <= 1'b0;
            refine_dividend  <= '0;
            refine_divisor   <= '0;
            refine_sum       <= {N_RESET, 1'b0};
            refine_code      <= MID;
            recip_sum        <= {N_RESET, 1'b0};
            recip_code       <= MID;
            refine_band      <= '0;
            refined          <= 1'b0;
            fitted           <= 1'b0;
            refit            <= 1'b0;
            respace          <= 1'b0;
            fit_pending      <= 1'b0;
            measured         <= '0;
            measured_top     <= 1'b0;
        end else begin
            count_low        <= count_low_next;
            count_high       <= count_high_next;
            kcal             <= kcal_next;
            recip            <= recip_next;
            spacing_register <= spacing_register_next;
            spacing_unit     <= spacing_unit_next;
            spacing_stale    <= spacing_stale_next;
            unit_stale       <= unit_stale_next;
            n_cal            <= n_cal_next;
            recip_here       <= recip_product[40] ? '0 : recip_product[39:36] != 4'd0 ? 20'hfffff : recip_product[35:16];
            job              <= job_next;
            recip_stale      <= recip_stale_next;
            kcal_stale       <= kcal_stale_next;
            refine           <= refine_next;
            refine_dividend  <= refine_dividend_next;
            refine_divisor   <= refine_divisor_next;
            refine_sum       <= refine_sum_next;
            refine_code      <= refine_code_next;
            recip_sum        <= recip_sum_next;
            recip_code       <= recip_code_next;
            refine_band      <= refine_band_next;
            refined          <= refined_next;
            fitted           <= fitted_next;
            refit            <= refit_next;
            respace          <= respace_next;
            fit_pending      <= fit_pending_next;
            measured         <= measured_next;
            measured_top     <= measured_top_next;
        end
    end

    assign kcal_ratio   = n_cal;
    assign refined_here = refined && band == refine_band;

endmodule
