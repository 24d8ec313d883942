// Proportional-integral filter of the bang-bang decisions with a first-order
// sigma-delta to the 10-bit fine code. An early decision (the divider leads, so
// the DCO is fast) moves the code down. The integrator holds 12 fractional bits
// and clamps at the rails; the code is integrator plus proportional step, and the
// sigma-delta carries the fraction so that the code averages to the exact sum.
// The gains of the gears that hold lock (3 to 5) are scaled by REFERENCE / (KCAL /
// N at KCAL's count), so that their steps stay the same share of the output
// frequency whatever the DCO's fine step; until a KCAL has been counted or written
// they are the table's. The
// sequencer can load the integrator or shift it by a signed amount, in 1/256 steps,
// and can offset the code alone for one cycle. At a down-shift the integrator takes
// over half the mean proportional step of the gear being left (balance is late
// minus early over the last eight decisions).

module loop_filter #(
    parameter logic [17:0] RESET_VALUE = 18'd131072,
    parameter int          TRANSFER    = 4,
    // KCAL per unit of N, in 1/256, at which the table's gains hold (0.89 MHz a step at 7 GHz)
    parameter int          REFERENCE   = 538
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               load,
    input  logic [17:0]        load_value,
    input  logic               shift,
    input  logic signed [20:0] shift_value,
    input  logic signed [20:0] code_offset,
    input  logic               track,
    input  logic               early,
    input  logic               transfer,
    input  logic signed [4:0]  balance,
    input  logic [2:0]         gear,
    input  logic [3:0]         low_proportional,
    input  logic [3:0]         low_integral,
    input  logic               kcal_known,
    input  logic [8:0]         kcal,
    input  logic [5:0]         kcal_ratio,
    output logic [9:0]         code_next,
    output logic [9:0]         code,
    output logic [17:0]        integrator
);

    // Internal values carry four more fractional bits than the sequencer's 1/256 steps
    localparam logic signed [24:0] TOP  = 25'sd4194303;
    localparam logic signed [24:0] HALF = 25'sd2097151;
    localparam logic signed [24:0] NONE = 25'sd0;
    localparam logic [15:0]        REFERENCE_KCAL = REFERENCE;

    // Gain scale in 1/256 from one division a KCAL
    logic        divide_start, divide_busy, divide_done, divide_overflow;
    logic [11:0] quotient;
    logic [8:0]  divided_kcal;
    logic [5:0]  divided_ratio;
    logic [21:0] scale_product;
    logic [10:0] measured_scale, gain_scale, gear_scale;

    assign scale_product = REFERENCE_KCAL * {10'd0, kcal_ratio};
    assign divide_start  = !divide_busy && (kcal != divided_kcal || kcal_ratio != divided_ratio);

    divide #(.DIVIDEND(16), .DIVISOR(9), .QUOTIENT(12)) division (
        .clk,
        .rst_n,
        .start    (divide_start),
        .dividend (scale_product[15:0]),
        .divisor  (kcal),
        .busy     (divide_busy),
        .done     (divide_done),
        .overflow (divide_overflow),
        .quotient
    );

    // Held between a half and four times the table's gains
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            divided_kcal   <= '0;
            divided_ratio  <= '0;
            measured_scale <= 11'd256;
        end else begin
            if (divide_start) begin
                divided_kcal  <= kcal;
                divided_ratio <= kcal_ratio;
            end
            if (divide_done)
                measured_scale <= divide_overflow || quotient > 12'd1024 ? 11'd1024
                                : quotient < 12'd128 ? 11'd128 : quotient[10:0];
        end
    end

    assign gain_scale = kcal_known ? measured_scale : 11'd256;

    // Scaled the pull-in gears as well, the cold start's descent from high gear took a
    // second up-shift around a DCO of 0.55 MHz a step, so they keep the table's steps
    // in fine codes, against which the sequencer also picks the resume gear
    assign gear_scale = gear >= 3'd3 ? gain_scale : 11'd256;

    // Table gains as log2 of 1/256 LSB: K_P 256, 64, 16, 4, 1 and K_I 16, 4, 1, 1/4, 1/16, then low gear's own
    function automatic logic [4:0] proportional_shift(input logic [2:0] index, input logic [3:0] low);
        case (index)
            3'd0:    proportional_shift = 5'd16;
            3'd1:    proportional_shift = 5'd14;
            3'd2:    proportional_shift = 5'd12;
            3'd3:    proportional_shift = 5'd10;
            3'd4:    proportional_shift = 5'd8;
            default: proportional_shift = {1'b0, low};
        endcase
    endfunction

    function automatic logic [4:0] integral_shift(input logic [2:0] index, input logic [3:0] low);
        case (index)
            3'd0:    integral_shift = 5'd12;
            3'd1:    integral_shift = 5'd10;
            3'd2:    integral_shift = 5'd8;
            3'd3:    integral_shift = 5'd6;
            3'd4:    integral_shift = 5'd4;
            default: integral_shift = {1'b0, low};
        endcase
    endfunction

    // Scaled gains in 1/4096 LSB, each at most 4 x 256 LSB
    logic [28:0]        proportional_product, integral_product;
    logic signed [24:0] proportional_gain, integral_gain;
    assign proportional_product = {18'd0, gear_scale} << proportional_shift(gear, low_proportional);
    assign integral_product     = {18'd0, gear_scale} << integral_shift(gear, low_integral);
    assign proportional_gain    = proportional_product[28:25] != 4'd0 ? TOP : $signed({1'b0, proportional_product[27:4]});
    assign integral_gain        = integral_product[28:25] != 4'd0 ? TOP : $signed({1'b0, integral_product[27:4]});

    // Integral path, clamped at both rails
    logic [21:0]        integrator_fine, integrator_fine_next;
    logic signed [24:0] integral_sum;

    logic signed [24:0] transfer_step;
    localparam logic [4:0] TRANSFER_SHIFT = TRANSFER;
    // The steps being averaged were held to the rail distance too (below)
    logic signed [24:0] room_before, step_before;
    logic signed [29:0] transfer_product;
    assign room_before      = $signed({3'b000, integrator_fine}) > HALF ? TOP - $signed({3'b000, integrator_fine})
                                                                      : $signed({3'b000, integrator_fine});
    assign step_before      = proportional_gain > room_before ? room_before : proportional_gain;
    assign transfer_product = $signed({{25{balance[4]}}, balance}) * $signed({{5{step_before[24]}}, step_before});
    assign transfer_step    = $signed(transfer_product[24:0]) >>> TRANSFER_SHIFT;

    assign integral_sum = $signed({3'b000, integrator_fine})
                        + (track ? (early ? -integral_gain : integral_gain) : NONE)
                        + (track && transfer ? transfer_step : NONE)
                        + (shift ? $signed({shift_value, 4'd0}) : NONE);

    always_comb begin
        if (load)
            integrator_fine_next = {load_value, 4'd0};
        else if (integral_sum < NONE)
            integrator_fine_next = '0;
        else if (integral_sum > TOP)
            integrator_fine_next = TOP[21:0];
        else
            integrator_fine_next = integral_sum[21:0];
    end

    // Proportional path and sigma-delta
    logic [11:0]        residue, residue_next;
    logic signed [24:0] shaped;
    logic signed [12:0] whole;

    // The proportional step is held to the distance of the nearer rail. A step that
    // clamps on one side only would move the mean code away from the integrator, which
    // then settles on the rail while the needed code lies inside the range, and the gear
    // never sees a balanced window.
    logic signed [24:0] room, step;
    assign room = $signed({3'b000, integrator_fine_next}) > HALF ? TOP - $signed({3'b000, integrator_fine_next})
                                                                : $signed({3'b000, integrator_fine_next});
    assign step = proportional_gain > room ? room : proportional_gain;

    assign shaped       = $signed({3'b000, integrator_fine_next}) + $signed({code_offset, 4'd0})
                        + (track ? (early ? -step : step) : NONE)
                        + $signed({13'd0, load ? 12'd0 : residue});
    assign whole        = shaped[24:12];
    assign residue_next = shaped[11:0];
    assign code_next    = whole < 13'sd0 ? 10'd0 : whole > 13'sd1023 ? 10'd1023 : whole[9:0];
    assign integrator   = integrator_fine[21:4];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator_fine <= {RESET_VALUE, 4'd0};
            residue         <= '0;
            code            <= RESET_VALUE[17:8];
        end else begin
            integrator_fine <= integrator_fine_next;
            residue         <= residue_next;
            code            <= code_next;
        end
    end

endmodule
