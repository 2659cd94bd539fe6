// Testbench that does not compile, for the tests of the logic bench.
module trimdec_tb;
    initial $display("checks = 1")
endmodule
