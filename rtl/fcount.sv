// Frequency counter on pout. The ref_logic side marks window boundaries by
// flipping a toggle; the pout side retimes the toggle through two flops, stores
// the count of the window that closes and starts the next window at one, so
// back-to-back windows share their boundary and count every pout edge once.
// The stored count is static for a whole window, so it crosses back through a
// plain two-flop synchroniser and is taken three cycles after the boundary.

module fcount (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pout,
    input  logic       pout_rst_n,
    input  logic       boundary,
    output logic [8:0] count,
    output logic       count_valid
);

    // Boundaries on ref_logic
    logic       toggle;
    logic [3:0] pending;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            toggle  <= 1'b0;
            pending <= '0;
        end else begin
            toggle  <= toggle ^ boundary;
            pending <= {pending[2:0], boundary};
        end
    end

    // Counter on pout, saturating so that it stops toggling between windows
    logic [2:0] toggle_retimed;
    logic [8:0] counter, held;

    always_ff @(posedge pout or negedge pout_rst_n) begin
        if (!pout_rst_n) begin
            toggle_retimed <= '0;
            counter        <= '0;
            held           <= '0;
        end else begin
            toggle_retimed <= {toggle_retimed[1:0], toggle};
            if (toggle_retimed[2] != toggle_retimed[1]) begin
                held    <= counter;
                counter <= 9'd1;
            end else if (counter != 9'd511) begin
                counter <= counter + 9'd1;
            end
        end
    end

    // Result back on ref_logic. The store comes at most three pout periods after
    // the boundary, so the first flop samples it two cycles later (safe down to
    // pout = 0.375 GHz) and the result is read after the third edge.
    logic [8:0] held_meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            held_meta <= '0;
            count     <= '0;
        end else begin
            held_meta <= held;
            count     <= held_meta;
        end
    end

    assign count_valid = pending[3];

endmodule
