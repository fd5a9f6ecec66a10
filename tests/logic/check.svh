// Check reporting for the logic benches
// Each check prints "PASS name" or "FAIL name: detail"; run.tcl counts the lines and
// holds them against the END line, so a bench that stops early is caught.
int n_pass = 0;
int n_fail = 0;

task automatic check(input bit ok, input string name, input string detail = "");
    if (ok) begin
        n_pass++;
        $display("PASS %s", name);
    end else begin
        n_fail++;
        $display("FAIL %s: %s", name, detail);
    end
endtask

// Print the totals and stop
task automatic finish_bench();
    $display("END %0d passed, %0d failed", n_pass, n_fail);
    $finish;
endtask

// 32.768 kHz, in ns (timescale 1ns/1ps)
localparam realtime TCK = 1.0e9 / 32768.0;
