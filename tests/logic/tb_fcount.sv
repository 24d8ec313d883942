// fcount alone: exact counts over a 256 ns window at pout = 0.7 and 1.93 GHz from
// several phases, back-to-back windows that lose no edge, saturation, the read
// in the second cycle after the boundary's edge, and a stopped pout
`timescale 1ps/1fs

module tb_fcount;
    `include "checks.svh"

    localparam int HALF = 2000;

    logic clk = 1'b0, pout = 1'b0, rst_n = 1'b0, pout_rst_n, boundary = 1'b0, count_valid;
    logic [8:0] count;
    real pout_half = 1.0e12 / 0.7e9 / 2.0;
    bit  pout_on = 1'b1;

    always #(HALF) clk = ~clk;
    always begin
        #(pout_half);
        if (pout_on)
            pout = ~pout;
    end

    reset_synchronizer pout_reset (.clk (pout), .rst_n, .rst_n_sync (pout_rst_n));
    fcount counter (.clk, .rst_n, .pout, .pout_rst_n, .boundary, .count, .count_valid);

    // pout edges seen by the bench since the last boundary
    int edges;
    always @(posedge pout)
        edges++;

    // One boundary, then the count of the window it closes
    task automatic mark(output int result, output int latency);
        @(negedge clk);
        boundary = 1'b1;
        @(negedge clk);
        boundary = 1'b0;
        latency = 0;
        while (!count_valid) begin
            @(negedge clk);
            latency++;
        end
        result = count;
    endtask

    task automatic window(input real frequency, input int cycles, input real phase, output int result);
        int ignored, latency;
        pout_half = 1.0e12 / frequency / 2.0;
        #(phase);
        mark(ignored, latency);
        repeat (cycles - 1 - latency - 1) @(negedge clk);
        mark(result, latency);
        check(latency == 1, $sformatf("result valid %0d edges after the boundary's edge, expected 1", latency));
    endtask

    initial begin
        int result, low, high, first, second, third, latency, previous;

        rst_n = 1'b0;
        #(10 * HALF);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        begin_case("exact_count_256ns");
        for (int k = 0; k < 2; k++) begin
            real frequency;
            frequency = k == 0 ? 0.7e9 : 1.93e9;
            low  = $floor(256.0e-9 * frequency);
            high = $ceil(256.0e-9 * frequency);
            for (int phase = 0; phase < 8; phase++) begin
                window(frequency, 64, 37.0 * phase, result);
                check(result == low || result == high,
                      $sformatf("%0.2f GHz, phase %0d: %0d counts, expected %0d or %0d", frequency / 1e9, phase, result, low, high));
            end
        end
        end_case();

        // Windows that share their boundaries count every edge once
        begin_case("back_to_back_windows");
        pout_half = 1.0e12 / 1.37e9 / 2.0;
        mark(result, latency);
        edges = 0;
        repeat (30 - latency) @(negedge clk);
        mark(first, latency);
        repeat (30 - latency) @(negedge clk);
        mark(second, latency);
        repeat (30 - latency) @(negedge clk);
        mark(third, latency);
        check(first + second + third >= edges - 3 && first + second + third <= edges + 3,
              $sformatf("three windows %0d + %0d + %0d against %0d edges", first, second, third, edges));
        check(first + second + third >= 525 && first + second + third <= 527,
              $sformatf("three 32-cycle windows at 1.37 GHz: %0d counts, expected 526 +- 1", first + second + third));
        end_case();

        begin_case("saturation");
        pout_half = 1.0e12 / 1.93e9 / 2.0;
        mark(result, latency);
        repeat (120) @(negedge clk);
        mark(result, latency);
        check(result == 511, $sformatf("a 1 us window at 1.93 GHz saturates at 511, got %0d", result));
        end_case();

        begin_case("stopped_pout");
        pout_half = 1.0e12 / 0.7e9 / 2.0;
        window(0.7e9, 64, 0.0, previous);
        pout_on = 1'b0;
        window(0.7e9, 64, 0.0, result);
        check(previous == 179 || previous == 180, $sformatf("64 cycles at 0.7 GHz: %0d", previous));
        check(result == 0, $sformatf("a stopped pout counts no edge: %0d", result));
        pout_on = 1'b1;
        window(0.7e9, 64, 0.0, result);
        window(0.7e9, 64, 0.0, result);
        check(result == 179 || result == 180, $sformatf("counts again once pout runs: %0d", result));
        end_case();

        finish();
    end
endmodule
