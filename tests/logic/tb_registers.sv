// Register block: reset values from the straps, each field written and read back,
// BAND and FINE only under override, STATUS bits, CLEAR, LOCKCFG settings refused, and
// the KCAL feed-forward
`timescale 1ps/1ps

module tb_registers;
    `include "harness.svh"

    logic [15:0] value;

    // Fewer than two windows, an early tolerance of 8 or more, a count tolerance above 1
    logic [15:0] refused [6] = '{16'h0014, 16'h0114, 16'h0218, 16'h021f, 16'h0224, 16'h02f4};

    task automatic expect_register(input logic [3:0] address, input logic [15:0] expected, input string what);
        read_register(address, value);
        check(value === expected, $sformatf("%s: register %0h reads %h, expected %h", what, address, value, expected));
    endtask

    initial begin
        int integrator_before, move;

        begin_case("reset_values");
        rst_n = 1'b0;
        #1;
        expect_register(4'h0, 16'h0209, "CTRL: enable and override strapped, bias wait 2");
        expect_register(4'h1, 16'd28, "RATIO");
        expect_register(4'h3, 16'd16, "BAND");
        expect_register(4'h4, 16'd512, "FINE");
        expect_register(4'h5, 16'h0275, "GEAR: start 5, low-gear K_P 2^7 and K_I 2^2 of 1/256");
        expect_register(4'h6, 16'h0214, "LOCKCFG: 8 +- 4 early, 16 B +- 1, two windows");
        expect_register(4'h7, 16'd0, "FCOUNT");
        expect_register(4'h8, 16'd28, "KCAL");
        expect_register(4'h9, 16'd0, "CLEAR");
        expect_register(4'hf, 16'd0, "unused address");
        expect_register(4'h2, {1'b0, 3'd5, 4'd1, 2'b00, 1'b1, 5'b00000}, "STATUS in reset: bias wait, busy, low gear");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        end_case();

        begin_case("fields_written_and_read");
        write_register(4'h0, 16'h2a0d);
        expect_register(4'h0, 16'h2a0d, "CTRL with hold, bias wait 42");
        write_register(4'h0, 16'h2a0b);
        expect_register(4'h0, 16'h2a09, "restart reads back 0");
        write_register(4'h1, 16'd19);
        expect_register(4'h1, 16'd19, "RATIO 19");
        write_register(4'h5, 16'h0362);
        expect_register(4'h5, 16'h0362, "GEAR");
        write_register(4'h6, 16'h0315);
        expect_register(4'h6, 16'h0315, "LOCKCFG");
        write_register(4'h8, 16'd40);
        @(posedge clk);
        #1;
        expect_register(4'h8, 16'd40, "KCAL 40");
        write_register(4'h8, 16'd3);
        @(posedge clk);
        #1;
        expect_register(4'h8, 16'd8, "KCAL below 8 is held at 8");
        end_case();

        begin_case("band_and_fine_only_under_override");
        band_preset = 5'd9;
        fine_preset = 10'd700;
        restart();
        check(band == 5'd9 && fine_t == 15'h03ff && code_of(fine_t, fine_b) >= 699, "codes from BAND and FINE under override");
        write_register(4'h3, 16'd12);
        @(posedge clk);
        #1;
        check(band == 5'd12, "BAND written under override moves the band");
        write_register(4'h0, 16'h0201);
        write_register(4'h3, 16'd20);
        write_register(4'h4, 16'd100);
        @(posedge clk);
        #1;
        check(band == 5'd12 && fine > 10'd600, "without override BAND and FINE are not written");
        band_preset = 5'd16;
        fine_preset = 10'd512;
        end_case();

        begin_case("status_bits");
        start_gear = 3'd5;
        restart();
        for (int i = 0; i < 40; i++)
            decide(i % 2);
        check(lock, "locked");
        expect_register(4'h2, {1'b0, 3'd5, 4'd8, 2'b00, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1}, "STATUS: lock, tracking, low gear");
        read_register(4'h7, value);
        check(value == 16'd112 || value == 16'd111 || value == 16'd113, $sformatf("FCOUNT %0d, 16 B = 112", value));
        for (int i = 0; i < 12; i++)
            decide(1'b0);
        expect_register(4'h2, {1'b0, 3'd4, 4'd8, 2'b00, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1}, "STATUS: gear 4");
        write_register(4'h1, 16'd40);
        expect_register(4'h2, {1'b0, 3'd4, 4'd8, 2'b00, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1}, "STATUS: ratio_err");
        write_register(4'h9, 16'h0010);
        expect_register(4'h2, {1'b0, 3'd4, 4'd8, 2'b00, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1}, "CLEAR bit 4");
        start_gear = 3'd0;
        fine_preset = 10'd300;
        restart();
        for (int i = 0; i < 24; i++)
            decide(1'b1);
        read_register(4'h2, value);
        check(value[1] && !value[0], "STATUS: lol, no lock");
        write_register(4'h9, 16'h0002);
        read_register(4'h2, value);
        check(!value[1], "CLEAR bit 1 clears lol");
        write_register(4'h0, 16'h0208);
        @(posedge clk);
        #1;
        read_register(4'h2, value);
        check(value[11:8] == 4'd0 && !value[5] && !dco_en, "disabled: state 0, not busy, DCO off");
        fine_preset = 10'd512;
        end_case();

        // Settings that would let lock assert at a wrong frequency
        begin_case("lockcfg_refuses_a_wrong_lock");
        write_register(4'h6, 16'h0214);
        foreach (refused[i]) begin
            write_register(4'h6, refused[i]);
            expect_register(4'h6, 16'h0214, $sformatf("LOCKCFG %h refused", refused[i]));
            read_register(4'h2, value);
            check(value[6], $sformatf("STATUS.lockcfg_err after %h", refused[i]));
            write_register(4'h6, 16'h0203);
            expect_register(4'h6, 16'h0203, "a setting of two windows, 8 +- 3 early and an exact count is taken");
            read_register(4'h2, value);
            check(value[6], "lockcfg_err stays set");
            write_register(4'h9, 16'h0010);
            read_register(4'h2, value);
            check(value[6], "CLEAR bit 4 leaves lockcfg_err");
            write_register(4'h9, 16'h0020);
            read_register(4'h2, value);
            check(!value[6], "CLEAR bit 5 clears lockcfg_err");
            write_register(4'h6, 16'h0214);
        end
        write_register(4'h6, 16'h0711);
        expect_register(4'h6, 16'h0711, "seven windows, 8 +- 1 early, 16 B +- 1 counts");
        read_register(4'h2, value);
        check(!value[6], "and no error");
        write_register(4'h6, 16'h0214);
        end_case();

        // One ratio at KCAL = 18 moves the integrator by 16384 / 18 = 910 fine steps
        begin_case("kcal_18_moves_910_steps");
        start_gear = 3'd5;
        ratio = 6'd20;
        fine_preset = 10'd50;
        restart();
        write_register(4'h8, 16'd18);
        repeat (14) decide(1'b0);
        integrator_before = dut.filter.integrator;
        write_register(4'h1, 16'd21);
        // The change lands two cycles after the write's edge, with K_I of 1/64 a cycle beside it
        repeat (2) @(posedge clk);
        #1;
        move = dut.filter.integrator - integrator_before;
        check(move >= 256 * 910 - 256 && move <= 256 * 910 + 256 + 3 * 4,
              $sformatf("integrator moved by %0.2f fine steps, expected 910 +- 1 plus the decisions' K_I", move / 256.0));
        check(4 * b + a == 21, "the new ratio is loaded");
        ratio = 6'd28;
        fine_preset = 10'd512;
        end_case();

        finish();
    end
endmodule
