// Self-checking testbench of the test-mode decode against a truth-table model.
module test_ctrl_tb;

    logic test;
    logic tsel;
    logic on1, on1_b, on2, on2_b;

    int checks   = 0;
    int failures = 0;

    localparam int COMBINATIONS = 4;
    localparam int OUTPUTS      = 4;
    localparam int EXPECTED_CHECKS = OUTPUTS * 2 * COMBINATIONS * COMBINATIONS;

    test_ctrl dut (
        .test (test),
        .tsel (tsel),
        .on1  (on1),
        .on1_b(on1_b),
        .on2  (on2),
        .on2_b(on2_b)
    );

    // REFERENCE MODEL
    // Outputs as {on1, on1_b, on2, on2_b}, one row for each input combination
    function automatic logic [3:0] reference(input logic test_in, input logic tsel_in);
        case ({test_in, tsel_in})
            2'b00:   return 4'b0101;  // normal mode
            2'b01:   return 4'b0101;  // normal mode, TSEL ignored
            2'b10:   return 4'b1001;  // replica 1
            2'b11:   return 4'b0110;  // replica 2
            default: return 4'bxxxx;
        endcase
    endfunction

    // CHECK ONE OUTPUT
    task automatic compare(input string name, input logic actual, input logic expected, input string step);
        checks++;
        if (actual !== expected) begin
            failures++;
            $display("FAIL %s: %s = %b, expected %b", step, name, actual, expected);
        end
    endtask

    // APPLY AND CHECK
    task automatic apply(input int combination, input string step);
        logic [3:0] expected;
        {test, tsel} = combination[1:0];
        #1;
        expected = reference(test, tsel);
        compare("on1",   on1,   expected[3], step);
        compare("on1_b", on1_b, expected[2], step);
        compare("on2",   on2,   expected[1], step);
        compare("on2_b", on2_b, expected[0], step);
    endtask

    // EVERY ORDERED PAIR OF COMBINATIONS
    initial begin
        string pair;
        for (int from = 0; from < COMBINATIONS; from++) begin
            for (int to = 0; to < COMBINATIONS; to++) begin
                pair = $sformatf("TEST=%0d TSEL=%0d to TEST=%0d TSEL=%0d", from[1], from[0], to[1], to[0]);
                apply(from, {pair, ", start"});
                apply(to, {pair, ", end"});
            end
        end

        // A short run would pass with no failures, so it counts as one.
        if (checks != EXPECTED_CHECKS) begin
            failures++;
            $display("FAIL %0d checks made, expected %0d", checks, EXPECTED_CHECKS);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
