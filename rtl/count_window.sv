// Count window of the frequency counter. An opened window waits SETTLE cycles for
// the codes to settle, gates the counter for the given number of cycles and then
// waits in READ until the count comes back; a boundary goes to fcount at the start
// and at the end of the gate. A close returns the window to idle at once.

module count_window #(
    parameter int SETTLE = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       open,
    input  logic [6:0] open_length,
    input  logic       close,
    input  logic       count_valid,
    output logic       idle,
    output logic       result,
    output logic       boundary,
    output logic [6:0] length
);

    localparam logic [1:0] IDLE = 2'd0;
    localparam logic [1:0] WAIT = 2'd1;
    localparam logic [1:0] GATE = 2'd2;
    localparam logic [1:0] READ = 2'd3;
    localparam logic [6:0] SETTLE_CYCLES = SETTLE;

    logic [1:0] phase, phase_next;
    logic [6:0] timer, timer_next, length_next;

    always_comb begin
        phase_next  = phase;
        timer_next  = timer;
        length_next = length;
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

        if (close) begin
            phase_next = IDLE;
        end else if (open) begin
            phase_next  = WAIT;
            timer_next  = SETTLE_CYCLES - 7'd1;
            length_next = open_length;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= IDLE;
            timer  <= '0;
            length <= 7'd16;
        end else begin
            phase  <= phase_next;
            timer  <= timer_next;
            length <= length_next;
        end
    end

    assign idle     = phase == IDLE;
    assign result   = phase == READ && count_valid;
    assign boundary = (phase == WAIT || phase == GATE) && timer == 7'd0;

endmodule
