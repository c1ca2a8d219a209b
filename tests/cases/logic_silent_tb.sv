// Reset test that ends without printing its figure.
module test_ctrl_reset_tb;

    initial $finish;

endmodule
