// Reset test of the whole logic: every input unknown first, then the asynchronous
// reset, then normal running; any output bit unknown at any sample after the reset
// is counted once
`timescale 1ps/1ps

module reset_test;

    localparam int HALF = 2000;
    localparam int WIDTH = 73;

    logic        clk, pout, rst_n, early, reg_write;
    logic [3:0]  reg_address;
    logic [15:0] reg_write_data, reg_read_data;
    logic        dco_en, sync, lock, lol, cal_done, cal_fail, ratio_err, busy;
    logic [4:0]  band;
    logic [14:0] fine_t;
    logic [5:0]  fine_b;
    logic [1:0]  a;
    logic [3:0]  b;
    logic [2:0]  gear;
    logic [9:0]  fine;
    logic [3:0]  state;

    tileclock_logic #(.RESET_ENABLE(1'b1)) dut (.*);

    logic [WIDTH-1:0] outputs, ever_unknown;
    assign outputs = {reg_read_data, dco_en, band, fine_t, fine_b, a, b, sync, lock, lol, cal_done, cal_fail,
                      ratio_err, busy, gear, fine, state};

    int samples = 0;

    // Every register address is read at each sample
    task automatic sample;
        for (int address = 0; address < 16; address++) begin
            reg_address = 4'(address);
            #1;
            samples++;
            for (int i = 0; i < WIDTH; i++)
                if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                    ever_unknown[i] = 1'b1;
        end
    endtask

    // Clocks: ref_logic at 250 MHz, pout at 1.75 GHz
    bit running = 1'b0;
    always begin
        #(HALF);
        if (running)
            clk = ~clk;
    end
    always begin
        #286;
        if (running)
            pout = ~pout;
    end

    task automatic write(input logic [3:0] address, input logic [15:0] data);
        @(negedge clk);
        reg_write      = 1'b1;
        reg_address    = address;
        reg_write_data = data;
        @(negedge clk);
        reg_write = 1'b0;
    endtask

    initial begin
        int seed, unknown;
        seed = 11;
        ever_unknown = '0;

        // Every input unknown
        {clk, pout, rst_n, early, reg_write, reg_address, reg_write_data} = 'x;
        #(20 * HALF);

        // Reset with the other inputs still unknown, then with them known
        rst_n = 1'b0;
        #(10 * HALF);
        {clk, pout, early, reg_write, reg_address, reg_write_data} = '0;
        sample();
        running = 1'b1;
        repeat (8) begin
            @(negedge clk);
            sample();
        end

        // Running: a calibration against a pout that fits no band, register writes and restarts
        rst_n = 1'b1;
        for (int cycle = 0; cycle < 1500; cycle++) begin
            @(posedge clk);
            #(HALF / 2);
            early = 1'($urandom(seed));
            sample();
            if (cycle == 700)
                write(4'h1, 16'd17);
            if (cycle == 900)
                write(4'h0, 16'h100b);
            if (cycle == 1100)
                write(4'h1, 16'd40);
            if (cycle == 1200)
                write(4'h0, 16'h0000);
            if (cycle == 1300)
                write(4'h0, 16'h1009);
        end

        unknown = 0;
        for (int i = 0; i < WIDTH; i++)
            unknown += ever_unknown[i];
        $display("samples = %0d", samples);
        $display("unknown_bits = %0d", unknown);
        $display("checked_bits = %0d", WIDTH);
        $finish;
    end

endmodule
