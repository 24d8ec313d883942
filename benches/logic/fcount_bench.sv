// The logic's frequency counter alone: windows of 64 reference cycles (256 ns) on a
// pout of +pout_ghz=F. Each stored count must equal the pout edges between the two
// boundary clock edges of its window, counted here, exactly.
`timescale 1ps/1fs

module fcount_bench;

    localparam real PERIOD = 4000.0;
    localparam int  WINDOW = 64;

    logic clk = 1'b0, pout = 1'b0, rst_n = 1'b0, boundary = 1'b0;
    logic [8:0] count;
    logic count_valid;
    real  pout_ghz, half;

    fcount counter (
        .clk,
        .rst_n,
        .pout,
        .pout_rst_n (rst_n),
        .boundary,
        .count,
        .count_valid
    );

    always #(PERIOD / 2.0) clk = ~clk;

    initial begin
        if (!$value$plusargs("pout_ghz=%f", pout_ghz) || pout_ghz <= 0.0) begin
            $display("model error: no +pout_ghz");
            $fatal(1);
        end
        half = 500.0 / pout_ghz;
        // an odd start phase, so pout edges fall anywhere in the reference cycle
        #(0.37 * half);
        forever #(half) pout = ~pout;
    end

    // pout edges after each boundary clock edge
    int edges = 0;
    always @(posedge pout) edges++;

    int expected[$];
    int checked = 0, wrong = 0, cycle = 0;

    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        forever begin
            @(negedge clk);
            boundary = (cycle % WINDOW) == 0;
            cycle++;
        end
    end

    // The window closed by a boundary holds the edges since the boundary before it
    int at_boundary = -1;
    always @(posedge clk) begin
        if (boundary) begin
            if (at_boundary >= 0)
                expected.push_back(edges - at_boundary);
            at_boundary = edges;
        end
    end

    always @(posedge clk) begin
        if (count_valid && expected.size() > 0) begin
            #1;
            checked++;
            if (count != 9'(expected[0]))
                wrong++;
            $display("window %0d: count %0d, pout edges %0d", checked, count, expected[0]);
            void'(expected.pop_front());
        end
    end

    initial begin
        #(PERIOD * (WINDOW * 6 + 20));
        $display("result case=fcount pout_ghz=%0.3f checked=%0d wrong=%0d", pout_ghz, checked, wrong);
        $display("model_errors = 0");
        $finish;
    end

endmodule
