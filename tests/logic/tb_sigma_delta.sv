// The sigma-delta's code averages exactly to the integrator's fraction
`timescale 1ps/1ps

module tb_sigma_delta;
    `include "harness.svh"

    task automatic average(input int whole, input int fraction);
        int sum;
        bit only_neighbours;
        sum = 0;
        only_neighbours = 1'b1;
        fine_preset          = 10'(whole);
        fine_preset_fraction = 8'(fraction);
        release_cycles       = 8'd2;
        program_start();
        write_register(4'h0, 16'h020d);
        @(posedge clk);
        for (int i = 0; i < 256; i++) begin
            #(HALF);
            check(!tracking, "no tracking while the average is taken");
            sum += code_of(fine_t, fine_b);
            if (code_of(fine_t, fine_b) != whole && code_of(fine_t, fine_b) != whole + 1)
                only_neighbours = 1'b0;
            @(posedge clk);
        end
        check(sum == 256 * whole + fraction, $sformatf("256 codes at %0d + %0d/256 sum to %0d", whole, fraction, sum));
        check(only_neighbours, $sformatf("codes at %0d + %0d/256 stay on the two neighbours", whole, fraction));
    endtask

    initial begin
        begin_case("sigma_delta_average");
        average(500, 0);
        average(500, 1);
        average(500, 64);
        average(500, 128);
        average(500, 191);
        average(500, 255);
        average(0, 37);
        average(1022, 200);
        end_case();

        begin_case("sigma_delta_average_of_half_step");
        // Low gear, decisions late and early in turn from 300.0: the sums before the
        // sigma-delta are 300 + 1/64 + 1/2 and 300 - 1/2, 76802 over 256 cycles, and
        // the residue starts at 0 and ends on a whole number, so the codes sum to it exactly
        begin
            int sum;
            sum = 0;
            fine_preset = 10'd300;
            fine_preset_fraction = 8'd0;
            release_cycles = 8'd2;
            start_gear = 3'd5;
            restart();
            for (int i = 0; i < 256; i++) begin
                decide(i % 2);
                sum += fine;
            end
            check(sum == 76802, $sformatf("balanced low gear codes sum to %0d, expected 76802", sum));
        end
        end_case();

        finish();
    end
endmodule
