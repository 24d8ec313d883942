// Thermometer decode of the fine code, every code and every unit boundary
`timescale 1ps/1ps

module tb_decode;
    `include "harness.svh"

    logic [9:0]  code;
    logic [14:0] thermometer;
    logic [5:0]  binary;

    fine_decode decode (.code, .thermometer, .binary);

    initial begin
        begin_case("decode_every_code");
        for (int value = 0; value < 1024; value++) begin
            code = 10'(value);
            #1;
            check(code_of(thermometer, binary) == value, $sformatf("code %0d decodes to %0d", value, code_of(thermometer, binary)));
            check(thermometer == 15'((1 << (value / 64)) - 1), $sformatf("code %0d: thermometer %b", value, thermometer));
        end
        end_case();

        begin_case("decode_unit_boundaries_at_the_outputs");
        release_cycles = 8'd255;
        for (int unit = 0; unit <= 16; unit++) begin
            for (int offset = -1; offset <= 0; offset++) begin
                int value;
                value = 64 * unit + offset;
                if (value < 0 || value > 1023)
                    continue;
                fine_preset = 10'(value);
                program_start();
                repeat (3) @(negedge clk);
                check(code_of(fine_t, fine_b) == value && fine == 10'(value) && $countones(fine_t) == value / 64,
                      $sformatf("code %0d held: %b %b", value, fine_t, fine_b));
            end
        end
        end_case();

        finish();
    end
endmodule
