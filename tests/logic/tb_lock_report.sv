// Lock as software reads it: cleared in the cycle of a RATIO write and under hold,
// and back only once a window is judged again
`timescale 1ps/1ps

module tb_lock_report;
    `include "harness.svh"

    localparam logic [15:0] RUNNING = 16'h0209;
    localparam logic [15:0] HOLDING = 16'h020d;

    logic [15:0] value;

    task automatic lock_up;
        restart();
        for (int i = 0; i < 80 && !lock; i++)
            decide(i % 2);
        check(lock, "locked before the write");
    endtask

    task automatic status_lock(input bit expected, input string what);
        read_register(4'h2, value);
        check(lock == expected && value[0] == expected, $sformatf("%s: lock %b, STATUS.lock %b, expected %b", what, lock,
                                                            value[0], expected));
    endtask

    initial begin
        // The ratio change itself clears the loop's lock a cycle or two later; a write of
        // the same N changes nothing but the reported lock
        for (int next = 27; next <= 28; next++) begin
            begin_case($sformatf("ratio_write_%0d_clears_lock_at_once", next));
            // The feed-forward at the reset KCAL moves 585 steps down for N = 27
            fine_preset = 10'd900;
            lock_up();
            write_register(4'h1, 16'(next));
            pout_half = 1.0 * HALF / (next / 4);
            status_lock(1'b0, "in the cycle of the write");
            for (int i = 0; i < 3; i++) begin
                decide(i % 2);
                status_lock(1'b0, $sformatf("%0d cycles after the write", i + 1));
            end
            for (int i = 0; i < 200 && !lock; i++)
                decide(i % 2);
            check(lock, "lock again after the write");
            end_case();
        end

        begin_case("hold_clears_lock");
        fine_preset = 10'd512;
        lock_up();
        write_register(4'h0, HOLDING);
        status_lock(1'b0, "in the cycle of the hold");
        for (int i = 0; i < 40; i++) begin
            decide(1'b1);
            if (lock)
                break;
        end
        status_lock(1'b0, "through 40 cycles of hold");
        write_register(4'h0, RUNNING);
        status_lock(1'b0, "at the release, before any window");
        for (int i = 0; i < 16; i++)
            decide(i % 2);
        status_lock(1'b0, "through the first window after the release");
        for (int i = 0; i < 16 && !lock; i++)
            decide(i % 2);
        status_lock(1'b1, "once that window's count is judged");
        end_case();

        // A refused ratio keeps N, so lock stays
        begin_case("refused_ratio_keeps_lock");
        lock_up();
        write_register(4'h1, 16'd40);
        status_lock(1'b1, "after a write of 40");
        end_case();

        finish();
    end
endmodule
