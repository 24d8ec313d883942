// Frequency counter on pout. A free-running counter on pout is kept in Gray code,
// so that ref_logic can sample it through a two-flop synchroniser at any time and
// read a value that is off by at most the edge in flight. A window's count is the
// difference of the samples taken at its two boundary edges, so back-to-back
// windows share their boundary and count every pout edge once, and the count is
// ready two cycles after the boundary's edge. A window longer than the counter's
// wrap at the highest pout reads as saturated.

module fcount (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pout,
    input  logic       pout_rst_n,
    input  logic       boundary,
    output logic [8:0] count,
    output logic       count_valid
);

    // Counter on pout, binary and its Gray copy
    logic [11:0] counter, counter_next, gray;

    assign counter_next = counter + 12'd1;

    always_ff @(posedge pout or negedge pout_rst_n) begin
        if (!pout_rst_n) begin
            counter <= '0;
            gray    <= '0;
        end else begin
            counter <= counter_next;
            gray    <= counter_next ^ (counter_next >> 1);
        end
    end

    // Samples on ref_logic
    logic [11:0] gray_meta, gray_sync, sample, mark, difference;
    logic [1:0]  pending;
    logic [8:0]  elapsed, held;

    always_comb begin
        sample[11] = gray_sync[11];
        for (int i = 10; i >= 0; i--)
            sample[i] = sample[i + 1] ^ gray_sync[i];
        difference = sample - mark;
    end

    // 4096 pout edges take more than 511 reference cycles below 2 GHz, so a window
    // of 511 cycles or more has saturated whatever the counter shows
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            pending   <= '0;
            mark      <= '0;
            elapsed   <= '0;
            held      <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
            pending   <= {pending[0], boundary};
            if (pending[0])
                elapsed <= 9'd1;
            else if (elapsed != 9'd511)
                elapsed <= elapsed + 9'd1;
            if (pending[1]) begin
                mark <= sample;
                held <= count;
            end
        end
    end

    // The sample of the boundary's edge reaches gray_sync one cycle after it
    logic saturated;
    assign saturated   = elapsed == 9'd511 || difference > 12'd511;
    assign count       = pending[1] ? (saturated ? 9'd511 : difference[8:0]) : held;
    assign count_valid = pending[1];

endmodule
