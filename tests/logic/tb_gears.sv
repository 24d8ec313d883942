// Gear shifts: down after a calm balanced window with half its mean step handed to
// the integrator, up on a run of 12 (20 from gear 1, 28 from the gear above low), lol
// on a run of 24 in high gear only
`timescale 1ps/1ps

module tb_gears;
    `include "harness.svh"

    task automatic pattern(input logic [7:0] decisions);
        for (int i = 7; i >= 0; i--)
            decide(decisions[i]);
    endtask

    task automatic alternate(input int count);
        for (int i = 0; i < count; i++)
            decide(i % 2);
    endtask

    initial begin
        int integrator_before;

        begin_case("gear_down_after_a_calm_balanced_window");
        start_gear = 3'd0;
        restart();
        for (int g = 0; g < 5; g++) begin
            for (int i = 0; i < 7; i++)
                decide(i / 2 % 2);
            check(gear == 3'(g), $sformatf("seven decisions keep gear %0d", g));
            decide(1'b1);
            check(gear == 3'(g + 1), $sformatf("the eighth balanced decision steps down to %0d", g + 1));
        end
        alternate(16);
        check(gear == 3'd5, "low gear is the last");
        end_case();

        begin_case("no_step_down_on_a_run_of_4");
        start_gear = 3'd1;
        restart();
        pattern(8'b1111_0000);
        pattern(8'b0000_1111);
        check(gear == 3'd1, "runs of 4 keep the gear although the windows are balanced");
        pattern(8'b0110_0110);
        check(gear == 3'd2, "eight calm balanced decisions step down");
        end_case();

        begin_case("no_step_down_unbalanced");
        start_gear = 3'd2;
        restart();
        pattern(8'b1101_1011);
        pattern(8'b1101_1011);
        check(gear == 3'd2, "six early of eight keep the gear");
        restart();
        pattern(8'b0010_0100);
        pattern(8'b0010_0100);
        check(gear == 3'd2, "two early of eight keep the gear");
        restart();
        pattern(8'b0100_1001);
        check(gear == 3'd3, "three early of eight step down");
        end_case();

        // Gear 1: K_I = 4, K_P = 64; three early of eight hand 64 x 2 / 16 = 8 LSB up
        begin_case("down_shift_hands_the_mean_step_to_the_integrator");
        start_gear = 3'd1;
        fine_preset = 10'd500;
        restart();
        integrator_before = dut.filter.integrator;
        pattern(8'b0100_1001);
        check(gear == 3'd2, "three early of eight step down");
        check(dut.filter.integrator == integrator_before + 256 * (2 * 4 + 8),
              $sformatf("integrator moved by %0d/256, expected %0d", dut.filter.integrator - integrator_before, 256 * 16));
        start_gear = 3'd3;
        restart();
        integrator_before = dut.filter.integrator;
        pattern(8'b1011_0110);
        check(gear == 3'd4, "five early of eight step down");
        check(dut.filter.integrator == integrator_before - 64 * 2 - 256 * 4 * 2 / 16,
              $sformatf("gear 3: integrator moved by %0d/256, expected %0d", dut.filter.integrator - integrator_before, -64 * 2 - 128));
        fine_preset = 10'd512;
        end_case();

        // KCAL 59 at N = 28 leaves the gains at the table's and drops lock on a run of 35
        begin_case("gear_up_on_run_of_12");
        start_gear = 3'd5;
        kcal_preset = 9'd59;
        restart();
        kcal_preset = 9'd0;
        alternate(40);
        check(lock, "lock after two balanced windows in low gear");
        for (int i = 1; i <= 11; i++)
            decide(0);
        check(gear == 3'd5, "a run of 11 keeps low gear");
        decide(0);
        check(gear == 3'd4, "the 12th equal decision shifts one gear up");
        check(lock, "lock held one gear above low");
        for (int i = 1; i <= 22; i++)
            decide(0);
        check(gear == 3'd4 && lock, "one gear above low, a run of 34 keeps the gear and lock");
        decide(0);
        check(!lock, "the 35th equal decision drops lock");
        check(!lol, "a run of 35 in lock is no lol");
        end_case();

        // Separate runs take the gears up without the run that drops lock
        begin_case("gear_up_from_the_gear_above_low_on_run_of_28");
        start_gear = 3'd5;
        restart();
        alternate(40);
        check(lock, "lock after two balanced windows in low gear");
        for (int i = 1; i <= 12; i++)
            decide(0);
        check(gear == 3'd4 && lock, "a run of 12 shifts one gear up");
        decide(1);
        for (int i = 1; i <= 27; i++)
            decide(0);
        check(gear == 3'd4, "one gear above low, a run of 27 keeps the gear");
        decide(0);
        check(gear == 3'd3, "the 28th equal decision shifts a second gear up");
        check(lock && !lol, "lock held two gears above low");
        decide(1);
        for (int i = 1; i <= 11; i++)
            decide(0);
        check(gear == 3'd3 && lock, "a run of 11 keeps the gear and lock");
        decide(0);
        check(gear == 3'd2, "the 12th equal decision shifts a third gear up");
        check(!lock, "lock drops three gears above low");
        check(!lol, "three gears above low is not lol");
        end_case();

        // Gear 4 entered from low gear by a run steps down after 16 calm decisions, not 8
        begin_case("gear_above_low_settles_for_16_after_an_up_shift");
        start_gear = 3'd5;
        restart();
        alternate(40);
        check(lock, "lock after two balanced windows in low gear");
        for (int i = 1; i <= 12; i++)
            decide(0);
        check(gear == 3'd4, "a run of 12 shifts one gear up");
        alternate(15);
        check(gear == 3'd4, "15 calm balanced decisions keep the gear");
        decide(1'b1);
        check(gear == 3'd5, "the 16th calm balanced decision steps down to low gear");
        check(lock, "lock held through");
        start_gear = 3'd3;
        restart();
        alternate(8);
        check(gear == 3'd4, "gear 3 steps down after 8");
        alternate(8);
        check(gear == 3'd5, "gear 4 entered from above steps down after 8");
        end_case();

        begin_case("lol_on_run_of_24_in_high_gear");
        start_gear = 3'd0;
        fine_preset = 10'd300;
        restart();
        for (int i = 1; i <= 23; i++)
            decide(0);
        check(!lol, "a run of 23 in high gear is no lol");
        decide(0);
        check(lol, "the 24th equal decision in high gear sets lol");
        check(gear == 3'd0 && !lock, "high gear, no lock");
        alternate(40);
        check(lol, "lol is sticky");
        check(gear == 3'd5, "the gears step down again after lol");
        fine_preset = 10'd512;
        end_case();

        begin_case("run_of_24_needs_high_gear");
        start_gear = 3'd1;
        restart();
        for (int i = 1; i <= 19; i++)
            decide(1);
        check(gear == 3'd1, "a run of 19 keeps gear 1");
        decide(1);
        check(gear == 3'd0, "the 20th equal decision in gear 1 shifts to high gear");
        for (int i = 1; i <= 23; i++)
            decide(1);
        check(!lol, "35 equal decisions, 23 of them in high gear: no lol");
        decide(1);
        check(lol, "24 equal decisions in high gear: lol");
        end_case();

        finish();
    end
endmodule
