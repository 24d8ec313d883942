// Lock and loss of lock over windows of 16 tracked decisions, each counted by
// fcount. The windows open as the loop enters the gear above low, and lock asserts
// after WINDOWS consecutive windows spent wholly in that gear or in low gear whose
// early count lies within 8 +- EARLY_TOLERANCE, whose pout count is 16 B +-
// COUNT_TOLERANCE and whose count summed with the window before is 32 B +-
// COUNT_TOLERANCE. Once locked, only the counts, the gear (at most SPREAD above
// low) and the run of equal decisions (below RUN_DROP once the gains follow KCAL,
// RUN_DROP_TABLE before, counted across gear shifts) are judged, because a
// reference step fills a window with equal decisions. The windows also judge the integrator: at a rail for at least
// RAIL_CYCLES of a window in any gear, or inside the guard band for a whole window
// in the gears from LOW - SPREAD down, the loop is reported lost with the side it
// sits on. A high gear next to a rail clamps its steps on one side and leaves the
// rail for one cycle now and then, so a rail is not asked to hold a whole window.
// The sequencer sees the loop's lock (loop_lock). The lock that software reads
// falls in the cycle of a RATIO write and under hold, and comes back only with the
// next window whose count is judged good, so no read shows a lock that no window
// supports. A drop of lock is reported too, so that the loop can go to high gear before a
// frequency step slips the phase by half a reference period, and so is a window
// whose count shows a frequency error beyond the pull-in of high gear.

module lock_detect #(
    parameter int LOW    = 5,
    parameter int SPREAD = 2,
    parameter int GUARD  = 32,
    parameter int RAIL_CYCLES = 12,
    parameter int RUN_DROP = 35,
    parameter int RUN_DROP_TABLE = 38
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       ratio_write,
    input  logic       hold,
    input  logic       scaled,
    input  logic       track,
    input  logic       early,
    input  logic [2:0] gear,
    input  logic [9:0] whole,
    input  logic [3:0] b,
    input  logic [8:0] count,
    input  logic       count_valid,
    input  logic [3:0] early_tolerance,
    input  logic [3:0] count_tolerance,
    input  logic [2:0] windows,
    output logic       boundary,
    output logic       lock,
    output logic       loop_lock,
    output logic       lost_rail,
    output logic       lost_guard,
    output logic       lost_high,
    output logic       lost_count,
    output logic       count_short,
    output logic       dropped
);

    localparam logic [2:0] WINDOW_GEAR = LOW - 1;
    localparam logic [2:0] HOLD_GEAR  = LOW - SPREAD;
    localparam logic [9:0] GUARD_LOW  = GUARD;
    localparam logic [9:0] GUARD_HIGH = 1023 - GUARD;
    localparam logic [5:0] RAIL       = RAIL_CYCLES;
    localparam logic [5:0] DROP_RUN   = RUN_DROP;
    localparam logic [5:0] DROP_RUN_TABLE = RUN_DROP_TABLE;

    logic       locked, confirmed;
    logic [3:0] position;
    logic [4:0] early_count, early_count_next;
    logic [2:0] previous_gear;
    logic       restart, last;
    logic       all_window, all_guard_low, all_guard_high;
    logic       all_window_next, all_rail_low_next, all_rail_high_next, all_guard_low_next, all_guard_high_next;
    logic       judged_gear, early_good;
    logic [4:0] rail_low_count, rail_high_count, rail_low_count_next, rail_high_count_next;
    logic [5:0] run, run_next;
    logic       previous, run_long;

    always_comb begin
        // Windows start again on entry to the gear above low and at an up-shift there
        restart     = track && !locked && gear >= WINDOW_GEAR && (previous_gear < WINDOW_GEAR || gear < previous_gear);
        boundary    = track && (position == 4'd0 || restart);
        judged_gear = gear >= HOLD_GEAR;

        // A restart makes this decision the first of a window
        early_count_next    = (restart ? 5'd0 : early_count) + {4'd0, early};
        all_window_next     = (restart || position == 4'd0 || all_window) && gear >= WINDOW_GEAR;
        rail_low_count_next  = (restart || position == 4'd0 ? 5'd0 : rail_low_count) + {4'd0, whole == 10'd0};
        rail_high_count_next = (restart || position == 4'd0 ? 5'd0 : rail_high_count) + {4'd0, whole == 10'd1023};
        all_rail_low_next    = rail_low_count_next >= RAIL[4:0];
        all_rail_high_next   = rail_high_count_next >= RAIL[4:0];
        all_guard_low_next  = (restart || position == 4'd0 || all_guard_low) && judged_gear && whole < GUARD_LOW;
        all_guard_high_next = (restart || position == 4'd0 || all_guard_high) && judged_gear && whole > GUARD_HIGH;

        last       = track && !restart && position == 4'd15;
        early_good = all_window_next && early_count_next + {1'b0, early_tolerance} >= 5'd8
                     && early_count_next <= 5'd8 + {1'b0, early_tolerance};
        lost_rail  = last && (all_rail_low_next || all_rail_high_next);
        lost_guard = last && (all_guard_low_next || all_guard_high_next);
        lost_high  = all_rail_high_next || all_guard_high_next;

        // The gears restart their run at every shift; this one runs on
        if (!track)
            run_next = run;
        else if (run == 6'd0 || early != previous)
            run_next = 6'd1;
        else if (run != 6'd63)
            run_next = run + 6'd1;
        else
            run_next = run;
        // The table's gains, before any KCAL, leave the 20 ps step a run of up to 36
        run_long = track && run_next >= (scaled ? DROP_RUN : DROP_RUN_TABLE);
    end

    // Count of the window that closed two cycles ago
    logic [8:0] expected;
    logic       count_good;
    assign expected   = {1'b0, b, 4'd0};
    assign count_good = count + {5'd0, count_tolerance} >= expected && count <= expected + {5'd0, count_tolerance};

    // In the gear above low a loop about 2 % off slips cycles with balanced windows, and
    // at B = 4 or 5 a window can still read 16 B + 1; two of them read 32 B + 2. The pair
    // is judged in lock too, where such a loop would otherwise keep lock through a slip.
    logic [8:0] previous_count;
    logic [9:0] pair, pair_expected;
    logic       pair_good, pair_ready, pair_failed;
    assign pair          = {1'b0, count} + {1'b0, previous_count};
    assign pair_expected = {1'b0, b, 5'd0};
    assign pair_good     = pair + {6'd0, count_tolerance} >= pair_expected && pair <= pair_expected + {6'd0, count_tolerance};
    assign pair_failed   = pair_ready && !pair_good;

    logic       judge_pending, pending_early_good;
    logic [2:0] good_windows;

    // A count off by more than B (6 %) is beyond high gear's pull-in: the phase slips
    // and the decisions average out, so the window reports a lost loop
    logic [8:0] slip;
    assign slip       = {5'd0, b};
    assign count_short  = count < expected;
    assign lost_count = track && !locked && count_valid && judge_pending && !restart && !last
                        && (count + slip < expected || count > expected + slip);


    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            position           <= '0;
            early_count        <= '0;
            previous_gear      <= '0;
            previous_count     <= '0;
            pair_ready         <= 1'b0;
            all_window         <= 1'b0;
            rail_low_count     <= '0;
            rail_high_count    <= '0;
            all_guard_low      <= 1'b0;
            all_guard_high     <= 1'b0;
            judge_pending      <= 1'b0;
            pending_early_good <= 1'b0;
            good_windows       <= '0;
            locked               <= 1'b0;
            confirmed            <= 1'b0;
            run                  <= '0;
            previous             <= 1'b0;
        end else if (clear || !track) begin
            position      <= '0;
            early_count   <= '0;
            previous_gear <= '0;
            judge_pending <= 1'b0;
            good_windows  <= '0;
            run           <= '0;
            confirmed     <= 1'b0;
            pair_ready    <= 1'b0;
            if (clear)
                locked <= 1'b0;
        end else begin
            run            <= run_next;
            previous       <= early;
            previous_gear  <= gear;
            position       <= restart ? 4'd1 : position + 4'd1;
            early_count    <= last ? 5'd0 : early_count_next;
            all_window     <= all_window_next;
            rail_low_count  <= rail_low_count_next;
            rail_high_count <= rail_high_count_next;
            all_guard_low  <= all_guard_low_next;
            all_guard_high <= all_guard_high_next;

            // A window's early count waits for its pout count
            if (restart) begin
                judge_pending <= 1'b0;
                good_windows  <= '0;
                pair_ready    <= 1'b0;
            end else if (last) begin
                judge_pending      <= 1'b1;
                pending_early_good <= early_good;
            end else if (count_valid && judge_pending) begin
                judge_pending  <= 1'b0;
                previous_count <= count;
                pair_ready     <= 1'b1;
                if (locked) begin
                    if (!count_good || pair_failed) begin
                        locked       <= 1'b0;
                        good_windows <= '0;
                    end else begin
                        confirmed    <= 1'b1;
                    end
                end else if (pending_early_good && count_good && (good_windows == 3'd0 || pair_good)) begin
                    good_windows   <= good_windows + 3'd1;
                    if (good_windows + 3'd1 >= windows) begin
                        locked    <= 1'b1;
                        confirmed <= 1'b1;
                    end
                end else if (pending_early_good && count_good) begin
                    // A window that is good alone starts a new run
                    good_windows   <= 3'd1;
                end else begin
                    good_windows <= '0;
                end
            end

            if (ratio_write)
                confirmed <= 1'b0;
            if (gear < HOLD_GEAR || run_long) begin
                locked       <= 1'b0;
                confirmed    <= 1'b0;
                good_windows <= '0;
            end else if (!locked && gear < WINDOW_GEAR) begin
                good_windows <= '0;
            end
        end
    end

    // Dropped at once when the gear leaves the hold range or the run grows too long.
    // A 1 % frequency step outruns every gear that holds lock and makes one run until
    // the phase wraps, about 50 cycles; with the gains scaled by KCAL the 20 ps step's
    // run ends within 32 at every fitted fine step.
    assign loop_lock = locked && gear >= HOLD_GEAR;
    assign lock      = loop_lock && confirmed && !ratio_write && !hold;
    assign dropped = track && locked
                     && (gear < HOLD_GEAR || run_long
                         || (count_valid && judge_pending && !restart && !last && (!count_good || pair_failed)));

endmodule
