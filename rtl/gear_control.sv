// Gear shifting of the loop filter, gear 0 being high gear and LOW the lowest.
// A gear steps down once the last BALANCE decisions taken in it form a limit
// cycle: no run longer than CALM and an early count within BALANCE/2 +-
// TOLERANCE. At that step the filter moves its integrator by half the mean of the
// proportional steps over the window, so the next gear starts with the integral
// that the old gear's proportional path was standing in for. Below high gear a
// run of RUN_UP equal decisions shifts one gear up (see the exceptions below), and
// in high gear a run of RUN_LOST equal decisions reports a lost loop.

module gear_control #(
    parameter int LOW       = 5,
    parameter int RUN_UP    = 12,
    parameter int RUN_UP_NEXT = 28,
    parameter int RUN_UP_FIRST = 20,
    parameter int RUN_LOST  = 24,
    parameter int BALANCE   = 8,
    parameter int TOLERANCE = 1,
    parameter int CALM      = 3,
    parameter int RESET     = 0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       set,
    input  logic [2:0] set_value,
    input  logic       track,
    input  logic       early,
    input  logic       settle,
    output logic [2:0] gear,
    output logic [4:0] run,
    output logic       run_lost,
    output logic       up_shift,
    output logic       down_shift,
    output logic signed [4:0] balance
);

    localparam logic [2:0] LOW_GEAR   = LOW;
    localparam logic [2:0] RESET_GEAR = RESET;
    localparam logic [4:0] UP_RUN     = RUN_UP;
    localparam logic [4:0] UP_RUN_NEXT = RUN_UP_NEXT;
    localparam logic [4:0] UP_RUN_FIRST = RUN_UP_FIRST;
    localparam logic [4:0] LOST_RUN   = RUN_LOST;
    localparam logic [4:0] WINDOW     = BALANCE;
    localparam logic [4:0] SETTLE     = 2 * BALANCE;
    localparam logic [3:0] EARLY_LOW  = BALANCE / 2 - TOLERANCE;
    localparam logic [3:0] EARLY_HIGH = BALANCE / 2 + TOLERANCE;
    localparam logic [4:0] CALM_RUN   = CALM;

    logic               previous, have_previous, changed;
    logic [4:0]         run_next, up_run;
    logic [BALANCE-1:0] history, history_next;
    logic [4:0]         dwell, dwell_next, dwell_needed;
    logic [3:0]         early_count;
    logic               balanced, climbed;
    logic [2:0]         gear_next;

    always_comb begin
        changed = track && have_previous && (early != previous);

        if (!track)
            run_next = run;
        else if (changed || !have_previous)
            run_next = 5'd1;
        else if (run != 5'd31)
            run_next = run + 5'd1;
        else
            run_next = run;

        // Balance of the decisions taken in this gear
        history_next = track ? {history[BALANCE-2:0], early} : history;

        // The gear above low that was entered by an up-shift has carried a step, and its
        // integral overshoots and settles with K_P/K_I = 16 cycles. It waits for twice the
        // window before it steps down, because low gear's K_P is only half of its own, so
        // a smaller integrator error than at the other steps runs low gear up again.
        dwell_needed = climbed && gear == LOW_GEAR - 3'd1 ? SETTLE : WINDOW;
        dwell_next   = (track && dwell < dwell_needed) ? dwell + 5'd1 : dwell;
        early_count  = '0;
        for (int i = 0; i < BALANCE; i++)
            early_count = early_count + {3'd0, history_next[i]};
        // dwell counts the decisions in this gear since the last run above CALM
        if (track && run_next > CALM_RUN)
            dwell_next = '0;
        balanced = track && dwell_next == dwell_needed && early_count >= EARLY_LOW && early_count <= EARLY_HIGH;
        balance  = $signed({1'b0, WINDOW}) - $signed({1'b0, early_count, 1'b0});

        run_lost = track && gear == 3'd0 && run_next >= LOST_RUN;
        up_shift   = 1'b0;
        down_shift = 1'b0;

        // Two gears need a longer run to shift up. Gear 1 is where the loop resumes after
        // a band jump, whose residual comes from the stored band spacing and can reach
        // about 80 fine steps. Its K_I of 4 LSB a cycle takes 20 cycles to remove that, and
        // a shorter run would hand a loop that is already pulling in to high gear. The gear
        // above low carries a 20 ps reference step within about 24 cycles, and the run back
        // after its integral has overshot takes up to 27 at the slow corner, so an earlier
        // shift would hand the step to a third gear.
        up_run = gear == LOW_GEAR - 3'd1 ? UP_RUN_NEXT : gear == 3'd1 ? UP_RUN_FIRST : UP_RUN;

        // While a ratio change has not locked (settle), the gear above low holds through the
        // lock windows: its K_P passes a window with twice the integrator error that low gear
        // would pass, and its K_I removes that error four times faster
        gear_next = gear;
        if (set) begin
            gear_next = set_value > LOW_GEAR ? LOW_GEAR : set_value;
        end else if (track && gear != 3'd0 && run_next >= up_run) begin
            gear_next = gear - 3'd1;
            up_shift  = 1'b1;
        end else if (track && gear != LOW_GEAR && balanced && !(settle && gear == LOW_GEAR - 3'd1)) begin
            gear_next  = gear + 3'd1;
            down_shift = 1'b1;
        end
    end

    // Run and balance start again at every shift
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gear          <= RESET_GEAR;
            run           <= '0;
            history       <= '0;
            dwell         <= '0;
            previous      <= 1'b0;
            have_previous <= 1'b0;
            climbed       <= 1'b0;
        end else begin
            gear <= gear_next;
            if (set || down_shift)
                climbed <= 1'b0;
            else if (up_shift)
                climbed <= 1'b1;
            if (set || gear_next != gear || run_lost) begin
                run     <= '0;
                history <= '0;
                dwell   <= '0;
            end else begin
                run     <= run_next;
                history <= history_next;
                dwell   <= dwell_next;
            end
            if (set) begin
                have_previous <= 1'b0;
            end else if (track) begin
                previous      <= early;
                have_previous <= 1'b1;
            end
        end
    end

endmodule
