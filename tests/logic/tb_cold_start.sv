// Cold start with the band search around the ideal DCO: every ratio, the target
// swept across a band interval, the end bands, the windows of the search and the
// starts that must end in cal_fail
`timescale 1ps/1fs

module tb_cold_start;
    `include "system.svh"

    localparam int LIMIT = 500;

    int up_shifts, lock_cycle;
    always @(posedge clk)
        if (dut.gears.up_shift && dut.track)
            up_shifts++;

    // Windows of the search: length and settling before each, and A and sync while open
    int window_open, window_lengths[$], settles[$], last_code_change, a_not_zero, window_fine;
    always @(posedge clk) begin
        if (dut.control.filter_load || dut.control.band != dut.control.band_next)
            last_code_change = $time / (2 * HALF);
        if (dut.control.count_boundary) begin
            if (dut.control.window.phase == 2'd1) begin
                window_open = $time / (2 * HALF);
                window_fine = fine;
                settles.push_back(window_open - last_code_change);
            end else begin
                window_lengths.push_back($time / (2 * HALF) - window_open);
            end
        end
        if (dut.control.window.phase == 2'd2 && (a != 2'd0 || !sync))
            a_not_zero++;
    end

    task automatic cold_start(input int n);
        power_on();
        up_shifts = 0;
        window_lengths.delete();
        settles.delete();
        a_not_zero = 0;
        write_register(4'h1, 16'(n));
        write_register(4'h0, 16'h1001);
        wait_lock(LIMIT + 100);
        lock_cycle = waited;
    endtask

    task automatic expect_lock(input int n, input string what);
        real error;
        error = frequency_error();
        $display("  %s: N = %0d, lock after %0d cycles, band %0d, fine %0d, KCAL %0d, up-shifts %0d, error %0.2f counts at M = 64",
                 what, n, lock_cycle, band, fine, dut.kcal, up_shifts, error * 16 * n);
        check(lock && lock_cycle <= LIMIT, $sformatf("%s: N = %0d locks within %0d cycles (%0d)", what, n, LIMIT, lock_cycle));
        check(cal_done && !cal_fail && !lol, $sformatf("%s: N = %0d cal_done, no cal_fail, no lol", what, n));
        check(error * 16 * n < 1.0 && error * 16 * n > -1.0, $sformatf("%s: N = %0d locked within one count of the target", what, n));
        check(up_shifts <= 1, $sformatf("%s: N = %0d, %0d up-shifts", what, n, up_shifts));
        check(^{band, fine_t, fine_b, a, b, sync, lock, lol, cal_done, cal_fail, busy, gear, fine, state} !== 1'bx,
              "no unknown output");
        repeat (200) @(posedge clk);
        check(lock, $sformatf("%s: N = %0d lock held 200 cycles", what, n));
    endtask

    task automatic expect_fail(input int n, input string what);
        bit locked = 1'b0;
        power_on();
        write_register(4'h1, 16'(n));
        write_register(4'h0, 16'h1001);
        for (int i = 0; i < LIMIT + 50; i++) begin
            @(posedge clk);
            #1;
            locked |= lock;
        end
        $display("  %s: N = %0d, cal_fail %b, state %0d, band %0d, KCAL %0d", what, n, cal_fail, state, band, dut.kcal);
        check(cal_fail && !locked && !lock && state == 4'd10, $sformatf("%s: cal_fail and never lock", what));
        check(^{band, fine_t, fine_b, a, b, sync, lock, lol, cal_done, cal_fail, busy, gear, fine, state} !== 1'bx,
              "no unknown output");
    endtask

    initial begin
        begin_case("cold_start_every_ratio");
        for (int n = 16; n <= 28; n++) begin
            cold_start(n);
            expect_lock(n, "ratio");
        end
        end_case();

        begin_case("search_windows");
        cold_start(21);
        begin
            string text;
            text = "";
            foreach (window_lengths[i])
                text = {text, $sformatf(" %0d", window_lengths[i])};
            text = {text, ", settling"};
            foreach (settles[i])
                text = {text, $sformatf(" %0d", settles[i])};
            $display("  windows%s", text);
        end
        check(window_lengths.size() >= 6 && window_lengths.size() <= 7, "five search counts, a neighbour count or none, one KCAL count");
        if (window_lengths.size() >= 6) begin
            check(window_lengths[0] == 32 && window_lengths[1] == 16 && window_lengths[2] == 16,
                  "M = 32 for the first decision, 16 for the next two");
            check(window_lengths[3] == 32 && window_lengths[4] == 32, "M = 32 for the last two");
            check(window_lengths[window_lengths.size() - 1] == 64 && window_lengths[window_lengths.size() - 2] != 64,
                  "M = 64 for the one KCAL count");
        end
        // The KCAL count's rail lies far from the lock code
        check((window_fine == 0 && fine >= 384) || (window_fine == 1023 && fine < 640),
              $sformatf("KCAL counted at fine %0d, lock at fine %0d", window_fine, fine));
        foreach (settles[i])
            check(settles[i] >= 1, $sformatf("window %0d opens %0d cycles after its codes", i, settles[i]));
        check(a_not_zero == 0, "A = 0 and sync held in every count window");
        end_case();

        // With band 16 exactly on target at mid fine, the first count is 4N
        begin_case("count_at_the_exact_frequency");
        scale = 24 * REFERENCE * (period_zero - 16 * period_step);
        cold_start(24);
        check(dut.control.search.entry_value[0] >= 4 * (4 * 24 - 1) && dut.control.search.entry_value[0] <= 4 * (4 * 24 + 1),
              $sformatf("first count %0d at M = 16, expected 96 +- 1", dut.control.search.entry_value[0] / 4));
        scale = 1.0;
        end_case();

        // The target across one band interval in tenths of the spacing
        begin_case("target_across_a_band");
        for (int n = 16; n <= 28; n += 12)
            for (int tenth = 0; tenth < 10; tenth++) begin
                scale = 1.0 + 0.1 * tenth * n * REFERENCE * period_step;
                cold_start(n);
                expect_lock(n, $sformatf("tenth %0d", tenth));
            end
        scale = 1.0;
        end_case();

        begin_case("end_bands");
        scale = 16 * REFERENCE * period_zero;
        cold_start(16);
        expect_lock(16, "band 0 at mid fine");
        check(band <= 5'd1, "band 0 or 1");
        scale = 28 * REFERENCE * (period_zero - 31 * period_step);
        cold_start(28);
        expect_lock(28, "band 31 at mid fine");
        check(band >= 5'd30, "band 30 or 31");
        scale = 1.0;
        end_case();

        begin_case("cal_fail");
        scale = 0.45;
        expect_fail(16, "DCO too slow");
        // 2.5 puts N = 28 at fine 70 of band 0, inside the range; 2.6 is past it
        scale = 2.6;
        expect_fail(28, "DCO too fast");
        scale = 1.0;
        fine_gain = 0.0;
        expect_fail(22, "dead fine DAC");
        fine_gain = 0.08 / 1024.0;
        end_case();

        finish();
    end
endmodule
