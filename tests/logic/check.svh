// check.svh: PASS/FAIL reporting shared by the cabimon_ctrl test benches.
// Each check prints one line, "PASS name" or "FAIL name: detail"; run.sh counts them.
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

// 32.768 kHz, in ns (timescale 1ns/1ps)
localparam realtime TCK = 1.0e9 / 32768.0;
