// Ratio changes around the ideal DCO: every one-ratio step from lock, walking up
// and down, writes refused outside 16 to 28, writes during the search, before
// enable and during acquisition, the staged change from B = 5 to 6, and KCAL
// refined after a single step
`timescale 1ps/1fs

module tb_ratio;
    `include "system.svh"

    localparam int RELOCK = 125;

    bit jumped;
    always @(posedge clk)
        if (state == 4'd9)
            jumped = 1'b1;

    int up_shifts;
    always @(posedge clk)
        if (dut.gears.up_shift && dut.track)
            up_shifts++;

    task automatic cold_start(input int n);
        calibrate_settled(n);
    endtask

    int worst, worst_from, worst_to;
    task automatic step(input int to, input string what);
        int from;
        real error;
        from = 4 * b + a;
        jumped = 1'b0;
        up_shifts = 0;
        write_register(4'h1, 16'(to));
        // Cycles from the write's edge; lock falls when the change is taken
        for (int i = 0; i < 3 && lock; i++) begin
            @(posedge clk);
            #1;
        end
        check(!lock, $sformatf("%s: lock falls at the change", what));
        wait_lock(RELOCK + 100);
        waited += 3;
        error = frequency_error();
        $display("  %s: %0d to %0d, lock after %0d cycles%s, band %0d, fine %0d, KCAL %0d, up-shifts %0d, error %0.2f counts at M = 64",
                 what, from, to, waited, jumped ? " (band jump)" : "", band, fine, dut.kcal, up_shifts, error * 16 * to);
        check(lock && waited <= RELOCK, $sformatf("%s: %0d to %0d relocks within %0d cycles", what, from, to, RELOCK));
        check(!lol && !cal_fail && 4 * b + a == to, $sformatf("%s: %0d to %0d without lol, at the new ratio", what, from, to));
        check(error * 16 * to < 1.0 && error * 16 * to > -1.0, $sformatf("%s: %0d to %0d on frequency", what, from, to));
        check(up_shifts <= 1, $sformatf("%s: %0d to %0d with %0d up-shifts", what, from, to, up_shifts));
        if (waited > worst) begin
            worst      = waited;
            worst_from = from;
            worst_to   = to;
        end
        repeat (40) @(posedge clk);
    endtask

    initial begin
        logic [15:0] value;

        begin_case("one_ratio_steps_from_a_calibration");
        worst = 0;
        for (int n = 16; n <= 28; n++) begin
            if (n < 28) begin
                cold_start(n);
                step(n + 1, "up");
            end
            if (n > 16) begin
                cold_start(n);
                step(n - 1, "down");
            end
        end
        $display("  slowest: %0d to %0d in %0d cycles", worst_from, worst_to, worst);
        end_case();

        begin_case("walk_up_and_down");
        worst = 0;
        cold_start(16);
        for (int n = 17; n <= 28; n++)
            step(n, "walk");
        for (int n = 27; n >= 16; n--)
            step(n, "walk");
        $display("  slowest: %0d to %0d in %0d cycles", worst_from, worst_to, worst);
        end_case();

        begin_case("ratio_outside_16_to_28_refused");
        cold_start(20);
        for (int i = 0; i < 5; i++) begin
            int refused;
            refused = i == 0 ? 15 : i == 1 ? 29 : i == 2 ? 0 : i == 3 ? 63 : 16'h0114;
            write_register(4'h1, 16'(refused));
            repeat (3) @(posedge clk);
            #1;
            read_register(4'h1, value);
            check(ratio_err && value == 16'd20 && 4 * b + a == 20 && lock,
                  $sformatf("RATIO %0h: ratio_err %b, N %0d, lock %b", refused, ratio_err, value, lock));
            write_register(4'h9, 16'h0010);
            #1;
            check(!ratio_err, "CLEAR bit 4 clears ratio_err");
        end
        write_register(4'h1, 16'd21);
        #1;
        check(!ratio_err, "a ratio in range leaves ratio_err low");
        end_case();

        begin_case("write_during_the_search_restarts");
        power_on();
        write_register(4'h1, 16'd24);
        write_register(4'h0, 16'h1001);
        while (state != 4'd2) @(posedge clk);
        repeat (60) @(posedge clk);
        write_register(4'h1, 16'd17);
        @(posedge clk);
        #1;
        check(state == 4'd2 && band == 5'd16 && dut.control.search.bit_index == 3'd4, "the search starts again at band 16");
        wait_lock(600);
        check(lock && 4 * b + a == 17 && frequency_error() * 16 * 17 < 1.0 && frequency_error() * 16 * 17 > -1.0,
              "lock at the written ratio");
        end_case();

        begin_case("write_before_enable_only_stores");
        power_on();
        write_register(4'h1, 16'd19);
        repeat (20) @(posedge clk);
        #1;
        check(state == 4'd0 && !dco_en && !ratio_err, "disabled, nothing started");
        write_register(4'h0, 16'h1001);
        wait_lock(600);
        check(lock && 4 * b + a == 19, "the first calibration takes the stored ratio");
        end_case();

        begin_case("write_during_acquisition");
        cold_start(22);
        write_register(4'h1, 16'd23);
        repeat (10) @(posedge clk);
        write_register(4'h1, 16'd24);
        wait_lock(200);
        check(lock && 4 * b + a == 24 && frequency_error() * 16 * 24 < 1.0 && frequency_error() * 16 * 24 > -1.0,
              "lock only at the latest ratio");
        check(!lol && !cal_fail, "no lol");
        end_case();

        // 23 to 24 goes through A = 3, B = 4 and A = 1, B = 7, one logic cycle each, and the
        // decision after the short cycle is skipped; 22 to 23 loads at once. Either skips the
        // decision on the old ratio's last edge, which the landing code pulls.
        begin_case("staged_change_from_b_5_to_6");
        for (int from = 22; from <= 23; from++) begin
            logic [5:0] seen [10];
            int first, skipped;
            cold_start(from);
            seen[0] = {a, b};
            write_register(4'h1, 16'(from + 1));
            first = 0;
            skipped = 0;
            for (int i = 1; i < 10; i++) begin
                seen[i] = {a, b};
                if (first == 0 && seen[i] != seen[0])
                    first = i;
                if (!dut.track)
                    skipped++;
                @(posedge clk);
                #1;
            end
            $display("  %0d to %0d: A, B %0d %0d, then %0d %0d, %0d %0d, %0d %0d; %0d decisions skipped", from, from + 1,
                     seen[0][5:4], seen[0][3:0], seen[first][5:4], seen[first][3:0], seen[first + 1][5:4],
                     seen[first + 1][3:0], seen[first + 2][5:4], seen[first + 2][3:0], skipped);
            if (from == 23)
                check(first > 0 && seen[first] == {2'd3, 4'd4} && seen[first + 1] == {2'd1, 4'd7}
                      && seen[first + 2] == {2'd0, 4'd6} && seen[9] == {2'd0, 4'd6} && skipped == 2,
                      "23 to 24 staged, two decisions skipped");
            else
                check(first > 0 && seen[first] == {2'd3, 4'd5} && seen[9] == {2'd3, 4'd5} && skipped == 1,
                      "22 to 23 at once, one decision skipped");
        end
        end_case();

        // KCAL written three counts high: an in-band step falls short, the loop relocks, and
        // KCAL is refined from the integrator's settled change. The DCO is scaled so that
        // N = 27 calibrates near fine 320 and the step to 28 stays in the band (at fine 250
        // band 27 lay almost as near the target, and either was taken).
        begin_case("kcal_refined_after_a_single_step");
        scale = 1.0120;
        cold_start(27);
        begin
            int true_kcal, written_kcal, refined;
            true_kcal = dut.kcal;
            written_kcal = true_kcal + 3;
            $display("  calibrated at band %0d, fine %0d, KCAL %0d", band, fine, true_kcal);
            write_register(4'h8, 16'(written_kcal));
            repeat (20) @(posedge clk);
            step(28, "wrong KCAL");
            check(!jumped, "the step stays in the band");
            repeat (40) @(posedge clk);
            refined = dut.kcal;
            $display("  KCAL %0d, written %0d, refined %0d", true_kcal, written_kcal, refined);
            check(refined < written_kcal && refined >= true_kcal - 2 && refined <= true_kcal + 2,
                  "KCAL refined to within two counts of its value before the write");
        end
        scale = 1.0;
        end_case();

        finish();
    end
endmodule
