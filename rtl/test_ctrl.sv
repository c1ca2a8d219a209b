// Test-mode decode of TEST and TSEL into the replica gate switch enables.
module test_ctrl (
    input  logic test,
    input  logic tsel,
    output logic on1,      // replica 1 gate switched to VB1
    output logic on1_b,
    output logic on2,      // replica 2 gate switched to VB2
    output logic on2_b
);

    assign on1   = test & ~tsel;
    assign on2   = test & tsel;
    assign on1_b = ~on1;
    assign on2_b = ~on2;

endmodule
