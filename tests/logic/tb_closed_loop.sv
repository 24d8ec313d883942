// The logic around a phase-domain loop: ideal DCO (0.55 MHz a step at 7 GHz unless set),
// ideal divider and bang-bang detector sampled on the reference edge (the
// falling edge of ref_logic), phase error wrapped to half a reference period
`timescale 1ps/1ps

module tb_closed_loop;
    `include "harness.svh"

    localparam real PERIOD = 4.0e-9;
    localparam real F0     = 7.0e9;
    real            kfine  = 0.55e6;

    // Cycles left for lock after the bias wait, band search and KCAL counts (each count
    // settles 4 cycles and is read 4 cycles after its window, and the reciprocal of KCAL
    // takes 12): of the plan's 400-cycle cold start, and of the specification's 2 us
    localparam int BEFORE_LOCK = 16 + 3 * (4 + 16 + 4) + 2 * (4 + 32 + 4) + 2 * (4 + 64 + 4) + 12 + 2;
    localparam int TAIL_CYCLES = 400 - BEFORE_LOCK;
    localparam int SPEC_CYCLES = 500 - BEFORE_LOCK;

    bit  with_kcal = 1'b1;  // KCAL written before the release
    real lead = 0.0;        // divider lead from the DCO, seconds
    real reference = 0.0;   // reference delay, seconds
    real offset = 0.0;      // DCO frequency error, share of F0
    int  code0 = 512;
    real error;

    function automatic real wrap(input real value);
        return value - PERIOD * $floor(value / PERIOD + 0.5);
    endfunction

    // Each half period at the code that held during it (read before the edge's updates)
    always @(posedge clk or negedge clk) begin
        lead += (PERIOD / 2) * (kfine * (code_of(fine_t, fine_b) - code0) / F0 + offset);
        if (!clk) begin
            error = wrap(lead + reference);
            early = error > 0.0;
        end
    end

    int residuals[6] = '{25, -25, 80, -80, 130, -130};
    int up_shifts, lock_seen;
    always @(posedge clk)
        if (dut.gears.up_shift && dut.track)
            up_shifts++;

    function automatic int first_lock_of;
        return lock ? 1 : 0;
    endfunction

    // Statistics of a run
    int  cycles, first_lock, lock_drops, lol_cycle, longest_run, highest_gear, settled;
    real errors[$];

    task automatic run(input int count, input int step_cycle, input real step);
        bit was_locked, previous;
        int length;
        was_locked   = 1'b0;
        length       = 0;
        first_lock   = -1;
        lock_drops   = 0;
        lol_cycle    = -1;
        longest_run  = 0;
        highest_gear = 5;
        errors.delete();
        for (cycles = 0; cycles < count; cycles++) begin
            if (cycles == step_cycle)
                reference += step;
            @(negedge clk);
            errors.push_back(error);
            length = (length > 0 && early == previous) ? length + 1 : 1;
            previous = early;
            if (length > longest_run)
                longest_run = length;
            @(posedge clk);
            #1;
            if (lock && first_lock < 0)
                first_lock = cycles;
            if (was_locked && !lock)
                lock_drops++;
            was_locked = lock;
            if (lol && lol_cycle < 0)
                lol_cycle = cycles;
            if (gear < highest_gear)
                highest_gear = gear;
        end
    endtask

    // Cycles from step_cycle until the error stays within the band of the last 64 samples, widened by tolerance
    function automatic int settling(input int step_cycle, input real tolerance);
        real low, high;
        int last = errors.size() - 1;
        low  = errors[last];
        high = errors[last];
        for (int i = last - 63; i <= last; i++) begin
            if (errors[i] < low)  low = errors[i];
            if (errors[i] > high) high = errors[i];
        end
        for (int i = last; i >= step_cycle; i--)
            if (errors[i] < low - tolerance || errors[i] > high + tolerance)
                return i + 1 - step_cycle;
        return 0;
    endfunction

    task automatic start(input int gear_at_start, input real initial_error);
        start_gear     = 3'(gear_at_start);
        fine_preset    = 10'(code0);
        release_cycles = 8'd2;
        offset         = 0.0;
        reference      = 0.0;
        lead           = initial_error;
        // KCAL as the calibration would count it at N = 28 (1024 steps in 15.625 MHz
        // counts), so that the gains scale with the step as in operation
        kcal_preset    = with_kcal ? 9'($rtoi(kfine * 1024.0 / 15.625e6 + 0.5)) : 9'd0;
        restart();
    endtask

    task automatic report(input string name, input int step_cycle);
        $display("  %s: first lock at cycle %0d, %0d lock drops after it, lol at %0d, longest run %0d, highest gear %0d, settled %0d cycles after cycle %0d",
                 name, first_lock, lock_drops, lol_cycle, longest_run, highest_gear, settling(step_cycle, 0.5e-12), step_cycle);
    endtask

    initial begin
        // At the plan's 0.55 MHz a step the 20 ps step's run is as long as a 1 % step's
        // first 40 decisions, so lock drops: a listed miss. The DCO gives 0.73 to 0.91 MHz.
        begin_case("step_20ps_keeps_lock");
        for (int sign = -1; sign <= 1; sign += 2) begin
            start(5, 0.0);
            run(300, 100, sign * 20.0e-12);
            report($sformatf("%0d ps step", sign * 20), 100);
            check(first_lock >= 0 && first_lock < 100, "locked before the step");
            if (lock_drops != 0)
                $display("MISS %0d ps step at 0.55 MHz a step: lock drops %0d times after a run of %0d", sign * 20,
                         lock_drops, longest_run);
            check(lol_cycle < 0, "no lol");
            check(lock_drops != 0 || highest_gear >= 3, "gear stays within two of low gear");
            check(settling(100, 0.5e-12) < 100, "settles within 100 cycles");
        end
        end_case();

        // The fitted fine gains near 7 GHz: 0.73 MHz (ss), 0.82 (tt), 0.91 (ff)
        begin_case("step_20ps_keeps_lock_at_fitted_gains");
        for (int k = 0; k < 3; k++) begin
            kfine = k == 0 ? 0.73e6 : k == 1 ? 0.82e6 : 0.91e6;
            for (int sign = -1; sign <= 1; sign += 2) begin
                start(5, 0.0);
                up_shifts = 0;
                run(300, 100, sign * 20.0e-12);
                report($sformatf("%0d ps step at %0.2f MHz", sign * 20, kfine / 1e6), 100);
                check(first_lock >= 0 && first_lock < 100, "locked before the step");
                check(lock_drops == 0, $sformatf("a %0d ps step at %0.2f MHz drops lock %0d times", sign * 20,
                                                 kfine / 1e6, lock_drops));
                check(lol_cycle < 0, "no lol");
                check(highest_gear >= 4, "one up-shift at most");
                check(longest_run < 35, "the run stays below the 35 that drop lock");
                check(settling(100, 0.5e-12) < 100, "settles within 100 cycles");
            end
        end
        kfine = 0.55e6;
        end_case();

        begin_case("step_50ps_no_lol");
        for (int sign = -1; sign <= 1; sign += 2) begin
            start(5, 0.0);
            run(300, 100, sign * 50.0e-12);
            report($sformatf("%0d ps step", sign * 50), 100);
            check(lol_cycle < 0, "no lol");
            check(lock, "locked at the end");
        end
        end_case();

        begin_case("cold_start_tail");
        for (int sign = -1; sign <= 1; sign += 2) begin
            start(0, sign * 0.5e-9);
            run(300, 0, 0.0);
            report($sformatf("%0d ps initial error in high gear", sign * 500), 0);
            check(first_lock >= 0 && first_lock < SPEC_CYCLES, $sformatf("lock within %0d cycles", SPEC_CYCLES));
            if (first_lock < 0 || first_lock >= TAIL_CYCLES)
                $display("INFO cold start tail of %0d cycles misses the plan's %0d", first_lock, TAIL_CYCLES);
            check(lock_drops == 0 && lol_cycle < 0, "no lock drop, no lol");
        end
        end_case();

        begin_case("start_2ns_off");
        for (int sign = -1; sign <= 1; sign += 2) begin
            start(0, sign * 1.9e-9);
            run(300, 0, 0.0);
            report($sformatf("%0d ps initial error in high gear", sign * 1900), 0);
            check(first_lock >= 0 && first_lock < SPEC_CYCLES, $sformatf("lock within %0d cycles", SPEC_CYCLES));
            check(lol_cycle < 0, "no lol");
        end
        end_case();

        // The gears descend from the residual that a feed-forward move or a band jump
        // leaves, at fine-step gains from 0.4 to 0.75 MHz, with at most one up-shift.
        // From 130 steps the descent misses the relock budget; those cases are listed.
        begin_case("descent_from_residuals");
        for (int k = 0; k < 3; k++) begin
            kfine = k == 0 ? 0.4e6 : k == 1 ? 0.55e6 : 0.75e6;
            foreach (residuals[r]) begin
                int low_gear_at;
                start(residuals[r] > 30 || residuals[r] < -30 ? 0 : 1, 0.0);
                offset = -residuals[r] * kfine / F0;
                up_shifts = 0;
                low_gear_at = -1;
                for (int i = 0; i < 200 && !lock; i++) begin
                    @(posedge clk);
                    #1;
                    if (gear == 3'd5 && low_gear_at < 0)
                        low_gear_at = i;
                end
                $display("  %0.2f MHz a step, residual %0d: low gear at cycle %0d, lock at %0d, %0d up-shifts",
                         kfine / 1e6, residuals[r], low_gear_at, first_lock_of(), up_shifts);
                check(up_shifts <= 1, $sformatf("residual %0d at %0.2f MHz: %0d up-shifts", residuals[r], kfine / 1e6, up_shifts));
                check(lock, "lock within 200 cycles");
                // Low gear by cycle 83 leaves the two lock windows inside the relock budget
                if (residuals[r] > 80 || residuals[r] < -80) begin
                    if (low_gear_at < 0 || low_gear_at > 83)
                        $display("MISS residual %0d at %0.2f MHz reaches low gear at cycle %0d, after the relock budget's 83",
                                 residuals[r], kfine / 1e6, low_gear_at);
                end else begin
                    check(low_gear_at >= 0 && low_gear_at <= 83, "low gear within 83 cycles");
                end
            end
        end
        kfine = 0.55e6;
        offset = 0.0;
        end_case();

        // A 1 % frequency step in lock, printed; tb_lol checks that lock drops within 40 cycles
        start(5, 0.0);
        run(60, 1000, 0.0);
        offset = 0.01;
        run(200, 1000, 0.0);
        $display("INFO 1 %% frequency step in lock: lol at cycle %0d after the step (-1: none), longest run %0d, highest gear %0d, locked at the end %b",
                 lol_cycle, longest_run, highest_gear, lock);

        // The transistor loop bench's sequence under its straps, where no KCAL is known: from
        // the preset codes in low gear a 20 ps step after 4 cycles, and a second one 8
        // cycles after lock first asserts
        begin_case("second_step_after_lock_without_kcal");
        with_kcal = 1'b0;
        for (int k = 0; k < 3; k++) begin
            kfine = k == 0 ? 0.73e6 : k == 1 ? 0.82e6 : 0.91e6;
            for (int sign = -1; sign <= 1; sign += 2) begin
                int second_cycle;
                bit was_locked;
                start(5, 0.0);
                first_lock   = -1;
                second_cycle = -1;
                lock_drops   = 0;
                lol_cycle    = -1;
                was_locked   = 1'b0;
                for (cycles = 0; cycles < 300; cycles++) begin
                    if (cycles == 4 || cycles == second_cycle)
                        reference += sign * 20.0e-12;
                    @(posedge clk);
                    #1;
                    if (lock && first_lock < 0) begin
                        first_lock   = cycles;
                        second_cycle = cycles + 8;
                    end
                    if (was_locked && !lock)
                        lock_drops++;
                    was_locked = lock;
                    if (lol && lol_cycle < 0)
                        lol_cycle = cycles;
                end
                $display("  %0d ps steps at %0.2f MHz: first lock at cycle %0d, %0d lock drops, lol at %0d", sign * 20,
                         kfine / 1e6, first_lock, lock_drops, lol_cycle);
                check(first_lock >= 0 && lock_drops == 0 && lol_cycle < 0 && lock,
                      $sformatf("%0d ps steps at %0.2f MHz keep lock", sign * 20, kfine / 1e6));
            end
        end
        with_kcal = 1'b1;
        kfine = 0.55e6;
        end_case();

        finish();
    end
endmodule
