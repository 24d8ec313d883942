// Check tasks and register access shared by the unit benches

int failures = 0;
int checks = 0;
bit case_failed;
string case_name;

task automatic begin_case(input string name);
    case_name   = name;
    case_failed = 1'b0;
endtask

task automatic end_case;
    if (case_failed)
        $display("FAIL %s", case_name);
    else
        $display("PASS %s", case_name);
endtask

task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
        failures++;
        case_failed = 1'b1;
        $display("  %s: %s (t = %0t)", case_name, what, $time);
    end
endtask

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

function automatic int code_of(input logic [14:0] thermometer, input logic [5:0] binary);
    return 64 * $countones(thermometer) + binary;
endfunction

task automatic finish;
    $display("END %0d checks, %0d failed", checks, failures);
    $finish;
endtask
