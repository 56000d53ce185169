// Included inside a testbench module: failure count, checks and the verdict.

    int failures = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            $display("FAIL %s", what);
            failures++;
        end
    endtask

    task automatic finish(input string name);
        if (failures == 0) begin
            $display("PASS %s", name);
            $finish;
        end else begin
            $fatal(1, "FAIL %s: %0d failures", name, failures);
        end
    endtask
