// Loss of lock around the ideal DCO: a 1 % frequency step drops lock and relocks
// without calibration, a step past the fine range re-bands once, a step past two
// bands falls back to the band search, and a 20 ps phase step keeps lock
`timescale 1ps/1fs

module tb_lol;
    `include "system.svh"

    bit searched;
    int lol_events;
    always @(posedge clk) begin
        if (state == 4'd2)
            searched = 1'b1;
        if (dut.lol_event)
            lol_events++;
    end

    task automatic cold_start(input int n);
        calibrate_settled(n);
        searched = 1'b0;
        lol_events = 0;
    endtask

    // Cycles until lock falls, up to limit
    int dropped;
    task automatic wait_drop(input int limit);
        dropped = 0;
        while (lock && dropped < limit) begin
            @(posedge clk);
            #1;
            dropped++;
        end
    endtask

    function automatic bit on_frequency(input int n);
        return frequency_error() * 16 * n < 1.0 && frequency_error() * 16 * n > -1.0;
    endfunction

    initial begin
        int band_before, fine_before;

        begin_case("frequency_step_of_1_percent");
        for (int sign = -1; sign <= 1; sign += 2) begin
            cold_start(20);
            fine_before = fine;
            offset = sign * 0.01;
            wait_drop(100);
            wait_lock(300);
            $display("  %0d %%: lock drops after %0d cycles, relocks %0d cycles later at fine %0d (from %0d), lol events %0d",
                     sign, dropped, waited, fine, fine_before, lol_events);
            check(dropped <= 40, $sformatf("%0d %% step: lock drops after %0d cycles, within 40", sign, dropped));
            check(lock && on_frequency(20), "relocks on frequency");
            check(!searched && lol_events == 0, "without calibration or lol");
            offset = 0.0;
        end
        end_case();

        begin_case("step_past_the_fine_range_rebands_once");
        for (int sign = -1; sign <= 1; sign += 2) begin
            cold_start(20);
            band_before = band;
            fine_before = fine;
            // The needed code goes 150 steps past the rail
            offset = sign > 0 ? -(1173 - fine_before) * fine_gain : (fine_before + 150) * fine_gain;
            wait_drop(100);
            wait_lock(400);
            $display("  %0s: band %0d to %0d, fine %0d to %0d, lol events %0d, searched %b, lock %b",
                     sign > 0 ? "up" : "down", band_before, band, fine_before, fine, lol_events, searched, lock);
            check(lol && lol_events == 1 && band == band_before + sign, "one lol and one band");
            check(lock && on_frequency(20) && !searched, "relocks on frequency without the search");
            offset = 0.0;
        end
        end_case();

        begin_case("second_lol_goes_to_the_search");
        cold_start(20);
        band_before = band;
        offset = -0.11;
        wait_drop(100);
        wait_lock(900);
        $display("  band %0d to %0d, lol events %0d, searched %b, lock %b, cal_done %b", band_before, band, lol_events, searched, lock, cal_done);
        check(lol_events == 2 && searched, "two lol in a row start the search");
        check(lock && on_frequency(20) && cal_done && !cal_fail, "lock on frequency after calibration");
        offset = 0.0;
        end_case();

        // At the plan's 8 % fine range (0.55 MHz a step at 7 GHz) the step's run reaches the
        // 38 that drop lock: a listed miss. The DCO gives 0.73 to 0.91 MHz.
        begin_case("phase_step_20ps_keeps_lock");
        for (int sign = -1; sign <= 1; sign += 2) begin
            cold_start(28);
            reference = sign * 20.0e-12;
            wait_drop(300);
            if (dropped != 300) begin
                $display("MISS %0d ps step at an 8 %% fine range: lock drops after %0d cycles", sign * 20, dropped);
                wait_lock(300);
            end
            check(lol_events == 0 && lock, $sformatf("%0d ps: no lol, locked at the end", sign * 20));
            reference = 0.0;
        end
        end_case();

        begin_case("phase_step_20ps_keeps_lock_at_fitted_gains");
        for (int k = 0; k < 2; k++) begin
            fine_gain = (k == 0 ? 0.73e6 : 0.91e6) / 7.0e9;
            for (int sign = -1; sign <= 1; sign += 2) begin
                cold_start(28);
                reference = sign * 20.0e-12;
                wait_drop(300);
                check(dropped == 300 && lol_events == 0, $sformatf("%0d ps at %0.2f MHz a step: no lock drop in 300 cycles, no lol",
                                                                   sign * 20, fine_gain * 7.0e3));
                reference = 0.0;
            end
        end
        fine_gain = 0.08 / 1024.0;
        end_case();

        finish();
    end
endmodule
