// RATIO writes that arrive while a change is under way, around the ideal DCO: a
// write in each cycle of a band jump, two in one jump and one on its landing cycle,
// a write in the SYNC cycle after a drop of lock, and a change that starts before
// the one before it has locked
`timescale 1ps/1fs

module tb_ratio_queue;
    `include "system.svh"

    localparam int RELOCK = 125;

    // Cycles of each state, and a band search after the first lock
    bit searched, locked_once;
    always @(posedge clk) begin
        if (lock)
            locked_once = 1'b1;
        if (locked_once && state == 4'd2)
            searched = 1'b1;
    end

    // The cycle of the jump in which each write's strobe reaches the sequencer
    int jump_index = -1, strobe_cycles[$];
    always @(negedge clk) begin
        jump_index = state == 4'd9 ? jump_index + 1 : -1;
        if (dut.ratio_write && state == 4'd9)
            strobe_cycles.push_back(jump_index);
    end

    task automatic cold_start(input int n);
        calibrate_settled(n);
        searched    = 1'b0;
        locked_once = 1'b1;
        strobe_cycles.delete();
    endtask

    // A write whose strobe reaches the sequencer in the cycle after the edge it is taken at
    task automatic write_at_edge(input int edges, input int n);
        repeat (edges) @(posedge clk);
        write_register(4'h1, 16'(n));
    endtask

    // Landing of a jump: cycles from the write to the JUMP state, cycles in it, and the
    // band, fine code and N that it lands with
    int  to_jump, jump_cycles, landed_band, landed_fine, landed_n, landed_ab;
    real landed_error;

    task automatic watch_jump;
        to_jump = 0;
        while (state != 4'd9 && to_jump < 20) begin
            @(posedge clk);
            #1;
            to_jump++;
        end
        jump_cycles = 0;
        while (state == 4'd9) begin
            @(posedge clk);
            #1;
            jump_cycles++;
        end
        landed_band = band;
        landed_fine = dut.integrator[17:8];
        landed_n    = dut.control.n;
        landed_ab   = 4 * b + a;
        landed_error = dco(landed_band, landed_fine) / (landed_ab * REFERENCE) - 1.0;
    endtask

    // Relock at the latest ratio: lock within limit cycles, on frequency, without lol or
    // a band search
    task automatic relocks(input int n, input int limit, input string what);
        real error;
        wait_lock(limit);
        error = frequency_error() * 16 * n;
        $display("  %s: lock after %0d cycles at N = %0d, band %0d, fine %0d, error %0.2f counts, lol %b, search %b",
                 what, waited, 4 * b + a, band, fine, error, lol, searched);
        check(lock && 4 * b + a == n && error < 1.0 && error > -1.0, $sformatf("%s: lock at N = %0d on frequency", what, n));
        check(!lol && !cal_fail && !searched, $sformatf("%s: no lol and no band search", what));
    endtask

    // Gear that a change resumes at (as it loads in the band, or as its jump lands),
    // against the gear before it
    int gear_before, gear_after;
    task automatic watch_change_start(input int limit);
        int k;
        gear_before = -1;
        gear_after  = -1;
        for (k = 0; k < limit; k++) begin
            @(negedge clk);
            if (dut.gear_set && (state == 4'd8 || state == 4'd9)) begin
                gear_before = gear;
                @(posedge clk);
                #1;
                gear_after = gear;
                return;
            end
        end
    endtask

    initial begin
        int reference_to_jump, reference_cycles;

        // 19 to 22 crosses more than one band, so the jump takes several cycles
        begin_case("jump_alone");
        cold_start(19);
        fork
            write_register(4'h1, 16'd22);
            watch_jump();
        join
        reference_to_jump = to_jump;
        reference_cycles  = jump_cycles;
        $display("  19 to 22: JUMP %0d cycles after the write's edge, %0d cycles long, lands at band %0d, fine %0d, N = %0d, %0.2f %%",
                 to_jump, jump_cycles, landed_band, landed_fine, landed_n, 100.0 * landed_error);
        check(jump_cycles >= 3 && landed_n == 22 && landed_ab == 22, "a jump of at least three cycles that lands at N = 22");
        check(landed_error < 0.01 && landed_error > -0.01, "the landed band and code put N = 22 within 1 %");
        relocks(22, RELOCK, "alone");
        end_case();

        // A write in each cycle of the jump: the jump lands as planned, then the newer change
        for (int cycle = 0; cycle < reference_cycles; cycle++) begin
            begin_case($sformatf("write_in_jump_cycle_%0d", cycle));
            cold_start(19);
            fork
                write_register(4'h1, 16'd22);
                watch_jump();
                write_at_edge(reference_to_jump + cycle - 1, 23);
            join
            $display("  write of 23 in cycle %0d of %0d: lands at band %0d, fine %0d, N = %0d, %0.2f %% off N = %0d", cycle,
                     jump_cycles, landed_band, landed_fine, landed_n, 100.0 * landed_error, landed_ab);
            check(strobe_cycles.size() == 1 && strobe_cycles[0] == cycle, "the strobe meets the planned cycle of the jump");
            check(landed_n == 22 && landed_ab == 22 && landed_error < 0.01 && landed_error > -0.01,
                  "the jump lands at N = 22 with the band and code planned for it");
            relocks(23, 2 * RELOCK, $sformatf("then 23 from cycle %0d", cycle));
            end_case();
        end

        begin_case("two_writes_in_one_jump");
        cold_start(19);
        fork
            write_register(4'h1, 16'd22);
            watch_jump();
            begin
                write_at_edge(reference_to_jump - 1, 24);
                write_register(4'h1, 16'd23);
            end
        join
        check(strobe_cycles.size() == 2 && strobe_cycles[0] == 0 && strobe_cycles[1] == 1,
              "the strobes meet the first two cycles of the jump");
        check(landed_n == 22 && landed_ab == 22 && landed_error < 0.01 && landed_error > -0.01,
              "the jump lands at N = 22 with the band and code planned for it");
        relocks(23, 2 * RELOCK, "24 then 23 during the jump");
        end_case();

        // A change queued behind the jump starts from the landed code, which has not settled:
        // it keeps the landing's gear where that is the higher one
        begin_case("queued_change_keeps_the_present_gear");
        cold_start(19);
        fork
            write_register(4'h1, 16'd22);
            watch_jump();
            write_at_edge(reference_to_jump, 23);
            begin
                repeat (reference_to_jump + reference_cycles) @(posedge clk);
                watch_change_start(12);
            end
        join
        $display("  change to 23 after the landing: gear %0d before, %0d after", gear_before, gear_after);
        check(gear_before >= 0 && gear_after >= 0 && gear_after <= gear_before,
              "the change after the landing starts at once, at the present gear or a higher one");
        relocks(23, 2 * RELOCK, "23 after the landing");
        end_case();

        // A write during the acquisition after a calibration, while the loop is still in high gear
        begin_case("change_during_the_acquisition");
        scale = 1.0178;
        power_on();
        write_register(4'h1, 16'd27);
        write_register(4'h0, 16'h1001);
        while (state != 4'd8) @(posedge clk);
        repeat (2) @(posedge clk);
        fork
            write_register(4'h1, 16'd28);
            watch_change_start(6);
        join
        $display("  28 written in the acquisition at 27: gear %0d before, %0d after", gear_before, gear_after);
        check(gear_before >= 0 && gear_after <= gear_before, "the change keeps the present gear or a higher one");
        searched = 1'b0;
        relocks(28, 2 * RELOCK, "28 after the acquisition at 27");
        scale = 1.0;
        end_case();

        // A write during an in-band relock, taken while its gear is still high. The DCO is
        // scaled so that N = 27 calibrates near fine 250 and the step to 28 stays in the band.
        begin_case("change_during_an_in_band_relock");
        scale = 1.0178;
        cold_start(27);
        write_register(4'h1, 16'd28);
        repeat (3) @(posedge clk);
        fork
            write_register(4'h1, 16'd27);
            watch_change_start(6);
        join
        $display("  27 to 28, then 27 after 4 cycles: gear %0d before, %0d after", gear_before, gear_after);
        check(gear_before >= 0 && gear_after <= gear_before, "the second change keeps the present gear or a higher one");
        relocks(27, 2 * RELOCK, "back to 27");
        scale = 1.0;
        end_case();

        // A write that reaches the sequencer in the one SYNC cycle after a drop of lock
        begin_case("write_in_the_sync_cycle_after_a_drop");
        cold_start(24);
        offset = 0.01;
        while (!dut.dropped) @(negedge clk);
        reg_write      = 1'b1;
        reg_address    = 4'h1;
        reg_write_data = 16'd25;
        @(posedge clk);
        #1;
        reg_write = 1'b0;
        check(state == 4'd7 && dut.ratio_write, "the write's strobe meets the SYNC state");
        @(posedge clk);
        #1;
        check(state != 4'd2, "no calibration starts");
        relocks(25, 2 * RELOCK, "25 after the drop");
        offset = 0.0;
        end_case();

        finish();
    end
endmodule
