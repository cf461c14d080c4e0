// Testbench checks

// This file has no include guard because it is included inside each
// testbench module, and every module needs its own copy of the counters.

int passed = 0;
int failed = 0;

task automatic check(input bit ok, input string name);
    if (ok) begin
        passed++;
        $display("  ok    %s", name);
    end else begin
        failed++;
        $display("  FAIL  %s", name);
    end
endtask

// print the final count read by the test runner
task automatic summary();
    $display("%0d passed, %0d failed", passed, failed);
endtask
