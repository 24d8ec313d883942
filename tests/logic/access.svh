// Register access of the logic under test

// One register write, taken at the next rising edge
task automatic write_register(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    reg_write      = 1'b1;
    reg_address    = address;
    reg_write_data = data;
    @(posedge clk);
    #1;
    reg_write = 1'b0;
endtask

task automatic read_register(input logic [3:0] address, output logic [15:0] data);
    reg_address = address;
    #1;
    data = reg_read_data;
endtask
