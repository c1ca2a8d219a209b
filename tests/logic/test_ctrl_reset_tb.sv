// Reset test of the test-mode decode with TEST and TSEL left floating.
module test_ctrl_reset_tb;

    // PADS WITH THEIR PULL-DOWNS
    // The tester drives a pad through its own variable; z leaves it to the pull-down.
    tri0 test_pad;
    tri0 tsel_pad;
    logic test_drive = 1'bz;
    logic tsel_drive = 1'bz;
    assign test_pad = test_drive;
    assign tsel_pad = tsel_drive;

    logic on1, on1_b, on2, on2_b;

    int unknown_outputs = 0;
    int checks          = 0;

    test_ctrl dut (
        .test (test_pad),
        .tsel (tsel_pad),
        .on1  (on1),
        .on1_b(on1_b),
        .on2  (on2),
        .on2_b(on2_b)
    );

    // CHECK ONE OUTPUT
    // An output is counted when it is X or Z, and also when it is known but
    // selects a replica, which after reset is as wrong as an unknown level.
    task automatic compare(input string name, input logic actual, input logic normal, input string step);
        checks++;
        if ($isunknown(actual)) begin
            unknown_outputs++;
            $display("FAIL %s: %s = %b, unknown", step, name, actual);
        end else if (actual !== normal) begin
            unknown_outputs++;
            $display("FAIL %s: %s = %b, selects a replica", step, name, actual);
        end
    endtask

    task automatic check_normal_mode(input string step);
        compare("on1",   on1,   1'b0, step);
        compare("on1_b", on1_b, 1'b1, step);
        compare("on2",   on2,   1'b0, step);
        compare("on2_b", on2_b, 1'b1, step);
    endtask

    initial begin
        // POWER-UP WITH FLOATING PADS
        #1;
        check_normal_mode("power-up, pads undriven");

        // TESTER RELEASES THE PADS
        // Replica 2 is selected, then both pads go back to z.
        test_drive = 1'b1;
        tsel_drive = 1'b1;
        #1;
        test_drive = 1'bz;
        tsel_drive = 1'bz;
        #1;
        check_normal_mode("pads released after replica 2");

        if (checks != 8) begin
            unknown_outputs++;
            $display("FAIL %0d checks made, expected 8", checks);
        end

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
