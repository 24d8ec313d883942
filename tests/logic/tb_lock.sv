// Lock windows (early count within 8 +- 4, pout count 16 B +- 1 and the sum of
// two 32 B +- 1, two in a row, from the gear above low), lock held on the count,
// the gear and the run, and the guard band and rails
`timescale 1ps/1ps

module tb_lock;
    `include "harness.svh"

    // 16 decisions with the given early count, spread so that no run reaches 12
    function automatic logic [15:0] window_pattern(input int count);
        logic [15:0] pattern = '0;
        bit ones = count <= 8;
        int marks = ones ? count : 16 - count;
        for (int i = 0; i < marks; i++)
            pattern[(i * 16) / marks] = 1'b1;
        return ones ? pattern : ~pattern;
    endfunction

    // One window. The verdict on the window before it comes with that window's pout
    // count, after the third decision of this one.
    task automatic window(input int count, input bit lock_after);
        logic [15:0] pattern = window_pattern(count);
        bit lock_before = lock;
        check($countones(pattern) == count, $sformatf("pattern for %0d", count));
        for (int i = 0; i < 16; i++) begin
            decide(pattern[i]);
            if (i < 2)
                check(lock == lock_before, $sformatf("window of %0d: lock unchanged before the count arrives", count));
            if (i == 2)
                check(lock == lock_after, $sformatf("window of %0d: lock %b after the verdict, expected %b", count, lock, lock_after));
        end
        check(lock == lock_after, $sformatf("window of %0d: lock %b at its end, expected %b", count, lock, lock_after));
        check(gear == 3'd5, "windows keep low gear");
    endtask

    task automatic hold_windows(input int windows, input bit lol_after_first);
        bit lol_before = lol;
        for (int w = 0; w < windows; w++) begin
            for (int i = 0; i < 16; i++) begin
                if (w == 0 && i == 15 && !lol_before)
                    check(!lol, "no lol before the window is whole");
                decide(i % 2);
            end
            check(lol == lol_after_first, $sformatf("lol %b after window %0d, expected %b", lol, w + 1, lol_after_first));
        end
    endtask

    task automatic preset(input int whole, input int fraction, input int gear_at_start);
        fine_preset          = 10'(whole);
        fine_preset_fraction = 8'(fraction);
        start_gear           = 3'(gear_at_start);
        restart();
    endtask

    // From lock, two runs of drop - 1 across up-shifts keep it, and the next equal
    // decision drops it
    task automatic run_drops_lock(input int drop, input logic [8:0] kcal);
        start_gear  = 3'd5;
        kcal_preset = kcal;
        restart();
        kcal_preset = 9'd0;
        window(8, 0);
        window(8, 0);
        window(8, 1);
        for (int i = 1; i < drop; i++)
            decide(1);
        check(lock && gear == 3'd4, $sformatf("a run of %0d across the shift to the gear above low keeps lock", drop - 1));
        decide(0);
        for (int i = 1; i < drop; i++)
            decide(1);
        check(gear == 3'd3, "the 28th of them shifts a second gear up");
        check(lock, $sformatf("a reversal starts the run again: %0d more keep lock", drop - 1));
        decide(1);
        check(!lock && !lol, $sformatf("the %0dth equal decision drops lock without lol", drop));
        decide(1);
        check(gear == 3'd0 && dut.state == 4'd8, "and syncs the divider again in high gear");
        for (int i = 0; i < 100 && !lock; i++)
            decide(i / 2 % 2);
        check(lock, "and locks again");
    endtask

    initial begin
        begin_case("window_counts_3_4_12");
        restart();
        window(3, 0);
        window(4, 0);
        window(12, 0);
        window(8, 1);
        end_case();

        begin_case("window_counts_13_12_4");
        restart();
        window(13, 0);
        window(12, 0);
        window(4, 0);
        window(8, 1);
        end_case();

        begin_case("window_pair_broken_by_13");
        restart();
        window(4, 0);
        window(13, 0);
        window(12, 0);
        window(8, 0);
        window(8, 1);
        end_case();

        // B = 7 at N = 28: 112 pout periods a window
        begin_case("count_must_be_16_B");
        restart();
        pout_half = 1.0 * HALF / 7.2;
        window(8, 0);
        window(8, 0);
        pout_half = 1.0 * HALF / 7.0;
        window(8, 0);
        window(8, 0);
        pout_half = 1.0 * HALF / 6.8;
        window(8, 1);
        pout_half = 1.0 * HALF / 7.0;
        for (int i = 0; i < 6; i++)
            decide(i % 2);
        check(!lock && gear == 3'd0 && dut.state == 4'd8, "a window of 109 counts drops lock, syncs the divider and goes to high gear");
        for (int i = 0; i < 100 && !lock; i++)
            decide(i / 2 % 2);
        check(lock, "and locks again");
        end_case();

        // In lock too: windows of 113 keep lock alone, but two of them drop it
        begin_case("pair_judged_in_lock");
        restart();
        window(8, 0);
        window(8, 0);
        window(8, 1);
        pout_half = 1.0 * HALF / 7.06;
        for (int i = 0; i < 64 && lock; i++)
            decide(i % 2);
        check(!lock && !lol, "two windows of 113 drop lock without lol");
        pout_half = 1.0 * HALF / 7.0;
        for (int i = 0; i < 100 && !lock; i++)
            decide(i / 2 % 2);
        check(lock, "and it locks again");
        end_case();

        // The first window opens in the gear above low and runs on across the step down
        // 113 a window at B = 7 passes alone, but two of them read 226 against 224 +- 1
        begin_case("pair_must_sum_to_32_B");
        restart();
        pout_half = 1.0 * HALF / 7.06;
        for (int w = 0; w < 5; w++)
            window(8, 0);
        check(dut.count == 9'd113, $sformatf("windows of %0d counts", dut.count));
        pout_half = 1.0 * HALF / 7.0;
        window(8, 0);
        window(8, 1);
        end_case();

        begin_case("windows_start_in_the_gear_above_low");
        start_gear = 3'd4;
        restart();
        window(8, 0);
        window(8, 0);
        window(8, 1);
        end_case();

        begin_case("windows_start_again_after_a_shift");
        start_gear = 3'd5;
        restart();
        window(8, 0);
        for (int i = 0; i < 12; i++)
            decide(1);
        check(gear == 3'd4 && !lock, "a run of 12 before lock shifts up");
        for (int i = 0; i < 16; i++)
            decide(i / 2 % 2);
        check(gear == 3'd5, "and steps down again after 16 calm decisions");
        window(8, 0);
        window(8, 1);
        window(8, 1);
        end_case();

        begin_case("lock_held_after_out_of_range_window");
        start_gear = 3'd5;
        restart();
        window(8, 0);
        window(8, 0);
        window(3, 1);
        window(8, 1);
        end_case();

        // A 1 % step outruns every gear that holds lock; a 20 ps step ends its run by 32.
        // KCAL 59 at N = 28 keeps the gains near the table's.
        begin_case("run_of_35_drops_lock");
        run_drops_lock(35, 9'd59);
        end_case();

        // Before any KCAL the table's gains leave the 20 ps step a run of up to 36
        begin_case("run_of_38_drops_lock_before_kcal");
        run_drops_lock(38, 9'd0);
        end_case();

        begin_case("guard_band_low_rail");
        preset(31, 128, 5);
        hold_windows(1, 1);
        check(gear == 3'd0 && !lock, "lol goes back to high gear without lock");
        hold_windows(1, 1);
        end_case();

        begin_case("guard_band_edge_low");
        preset(32, 128, 5);
        hold_windows(3, 0);
        check(lock, "lock outside the guard band");
        end_case();

        begin_case("guard_band_high_rail");
        preset(992, 128, 5);
        hold_windows(2, 1);
        end_case();

        begin_case("guard_band_edge_high");
        preset(991, 128, 5);
        hold_windows(3, 0);
        check(lock, "lock outside the guard band");
        end_case();

        begin_case("locked_codes_10_and_1010");
        preset(10, 0, 5);
        hold_windows(1, 1);
        check(gear == 3'd0 && !lock, "back to high gear");
        preset(1010, 0, 5);
        hold_windows(1, 1);
        check(gear == 3'd0 && !lock, "back to high gear");
        end_case();

        // High gear's step is larger than the guard band, so it is not judged there
        begin_case("guard_band_not_judged_in_high_gears");
        for (int g = 0; g < 2; g++) begin
            preset(40, 0, g);
            for (int i = 0; i < 32; i++)
                decide(i % 2);
            check(!lol, $sformatf("code 40 in gear %0d: no lol", g));
            preset(980, 0, g);
            for (int i = 0; i < 32; i++)
                decide(i % 2);
            check(!lol, $sformatf("code 980 in gear %0d: no lol", g));
        end
        end_case();

        begin_case("rail_in_any_gear");
        preset(0, 0, 0);
        for (int i = 0; i < 15; i++)
            decide(1);
        check(!lol, "15 cycles at the low rail");
        decide(1);
        check(lol, "a whole window at the low rail in high gear sets lol");
        preset(1023, 255, 1);
        for (int i = 0; i < 16; i++)
            decide(1'b0);
        check(lol, "a whole window at the high rail in gear 1 sets lol");
        end_case();

        // High gear next to a rail leaves it for one cycle in five: still a rail. Leaving
        // it every other cycle is a loop working next to the rail.
        begin_case("rail_for_most_of_a_window");
        preset(0, 0, 0);
        for (int i = 0; i < 32; i++)
            decide(i % 5 != 4);
        check(lol, "at the low rail four cycles in five: lol within two windows");
        // 20 decisions: the balanced windows step down to gear 2, where the guard band
        // is not judged yet
        preset(0, 0, 0);
        for (int i = 0; i < 20; i++)
            decide(i % 2);
        check(!lol && gear <= 3'd2, "at the low rail every other cycle: no lol");
        end_case();

        finish();
    end
endmodule
