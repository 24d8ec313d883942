// Proportional-integral filter of the bang-bang decisions with a first-order
// sigma-delta to the 10-bit fine code. An early decision (the divider leads, so
// the DCO is fast) moves the code down. The integrator holds 8 fractional bits
// and clamps at the rails; the code is integrator plus proportional step, and the
// sigma-delta carries the fraction so that the code averages to the exact sum.
// The sequencer can load the integrator or shift it by a signed amount, and can
// offset the code alone for one cycle. At a
// down-shift the integrator takes over half the mean proportional step of the gear
// being left (balance is late minus early over the last eight decisions).

module loop_filter #(
    parameter logic [17:0] RESET_VALUE = 18'd131072,
    parameter int          TRANSFER    = 4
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
    output logic [9:0]         code_next,
    output logic [9:0]         code,
    output logic [17:0]        integrator
);

    localparam logic signed [20:0] TOP  = 21'sd262143;
    localparam logic signed [20:0] NONE = 21'sd0;

    // Gains in 1/256 LSB: K_P 256, 64, 16, 4, 1 and K_I 16, 4, 1, 1/4, 1/16, then low gear's own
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

    logic signed [20:0] proportional_gain, integral_gain;
    assign proportional_gain = 21'sd1 <<< proportional_shift(gear, low_proportional);
    assign integral_gain     = 21'sd1 <<< integral_shift(gear, low_integral);

    // Integral path, clamped at both rails
    logic [17:0]        integrator_next;
    logic signed [20:0] integral_sum;

    logic signed [20:0] transfer_step;
    localparam logic [4:0] TRANSFER_SHIFT = TRANSFER;
    // The steps being averaged were held to the rail distance too (below)
    logic signed [20:0] room_before, step_before;
    logic signed [25:0] transfer_product;
    assign room_before      = integrator > 18'd131071 ? TOP - $signed({3'b000, integrator})
                                                      : $signed({3'b000, integrator});
    assign step_before      = proportional_gain > room_before ? room_before : proportional_gain;
    assign transfer_product = $signed({{21{balance[4]}}, balance}) * $signed({{5{step_before[20]}}, step_before});
    assign transfer_step    = $signed(transfer_product[20:0]) >>> TRANSFER_SHIFT;

    assign integral_sum = $signed({3'b000, integrator})
                        + (track ? (early ? -integral_gain : integral_gain) : NONE)
                        + (track && transfer ? transfer_step : NONE)
                        + (shift ? shift_value : NONE);

    always_comb begin
        if (load)
            integrator_next = load_value;
        else if (integral_sum < NONE)
            integrator_next = '0;
        else if (integral_sum > TOP)
            integrator_next = TOP[17:0];
        else
            integrator_next = integral_sum[17:0];
    end

    // Proportional path and sigma-delta
    logic [7:0]         residue, residue_next;
    logic signed [20:0] shaped;
    logic signed [12:0] whole;

    // The proportional step is held to the distance of the nearer rail. A step that
    // clamps on one side only would move the mean code away from the integrator, which
    // then settles on the rail while the needed code lies inside the range, and the gear
    // never sees a balanced window.
    logic signed [20:0] room, step;
    assign room = integrator_next > 18'd131071 ? TOP - $signed({3'b000, integrator_next})
                                               : $signed({3'b000, integrator_next});
    assign step = proportional_gain > room ? room : proportional_gain;

    assign shaped       = $signed({3'b000, integrator_next}) + code_offset
                        + (track ? (early ? -step : step) : NONE)
                        + $signed({13'd0, load ? 8'd0 : residue});
    assign whole        = shaped[20:8];
    assign residue_next = shaped[7:0];
    assign code_next    = whole < 13'sd0 ? 10'd0 : whole > 13'sd1023 ? 10'd1023 : whole[9:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator <= RESET_VALUE;
            residue    <= '0;
            code       <= RESET_VALUE[17:8];
        end else begin
            integrator <= integrator_next;
            residue    <= residue_next;
            code       <= code_next;
        end
    end

endmodule
