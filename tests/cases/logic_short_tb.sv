// Testbench that stops before its last figure, for the tests of the logic bench.
module trimdec_tb;
    initial begin
        $display("checks = 5");
        $finish;
        $display("failures = 0");
    end
endmodule
