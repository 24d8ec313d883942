// Restoring division, two quotient bits a cycle. The quotient must fit in
// QUOTIENT bits; a larger one (or a zero divisor) is flagged as overflow.

module divide #(
    parameter int DIVIDEND = 23,
    parameter int DIVISOR  = 20,
    parameter int QUOTIENT = 20
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                start,
    input  logic [DIVIDEND-1:0] dividend,
    input  logic [DIVISOR-1:0]  divisor,
    output logic                busy,
    output logic                done,
    output logic                overflow,
    output logic [QUOTIENT-1:0] quotient
);

    localparam logic [4:0] STEPS = QUOTIENT / 2;

    logic [DIVISOR:0]    remainder;
    logic [QUOTIENT-1:0] bits;
    logic [DIVISOR-1:0]  held_divisor;
    logic [4:0]          steps_left;

    // Two restoring steps
    logic [DIVISOR:0]    trial_high, trial_low, remainder_mid, remainder_next;
    logic                bit_high, bit_low;

    always_comb begin
        trial_high     = {remainder[DIVISOR-1:0], bits[QUOTIENT-1]};
        bit_high       = trial_high >= {1'b0, held_divisor};
        remainder_mid  = bit_high ? trial_high - {1'b0, held_divisor} : trial_high;
        trial_low      = {remainder_mid[DIVISOR-1:0], bits[QUOTIENT-2]};
        bit_low        = trial_low >= {1'b0, held_divisor};
        remainder_next = bit_low ? trial_low - {1'b0, held_divisor} : trial_low;
    end

    logic [DIVIDEND-1:0] upper;
    assign upper = dividend >> QUOTIENT;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder    <= '0;
            bits         <= '0;
            held_divisor <= '0;
            steps_left   <= '0;
            busy         <= 1'b0;
            done         <= 1'b0;
            overflow     <= 1'b0;
            quotient     <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                held_divisor <= divisor;
                remainder    <= upper[DIVISOR:0];
                bits         <= dividend[QUOTIENT-1:0];
                overflow     <= divisor == '0 || upper >= {{(DIVIDEND - DIVISOR){1'b0}}, divisor};
                steps_left   <= STEPS;
                busy         <= 1'b1;
            end else if (busy) begin
                remainder  <= remainder_next;
                bits       <= {bits[QUOTIENT-3:0], bit_high, bit_low};
                steps_left <= steps_left - 5'd1;
                if (steps_left == 5'd1) begin
                    busy     <= 1'b0;
                    done     <= 1'b1;
                    quotient <= {bits[QUOTIENT-3:0], bit_high, bit_low};
                end
            end
        end
    end

endmodule
