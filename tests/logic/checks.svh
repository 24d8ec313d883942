// Check tasks shared by the unit benches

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

function automatic int code_of(input logic [14:0] thermometer, input logic [5:0] binary);
    return 64 * $countones(thermometer) + binary;
endfunction

task automatic finish;
    $display("END %0d checks, %0d failed", checks, failures);
    $finish;
endtask
