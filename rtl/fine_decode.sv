// Fine code to DAC controls: 15 thermometer units of 64 LSB and 6 binary LSBs

module fine_decode (
    input  logic [9:0]  code,
    output logic [14:0] thermometer,
    output logic [5:0]  binary
);

    logic [3:0] units;
    assign units  = code[9:6];
    assign binary = code[5:0];

    for (genvar unit = 0; unit < 15; unit++) begin : gen_unit
        assign thermometer[unit] = {28'd0, units} > unit;
    end

endmodule
