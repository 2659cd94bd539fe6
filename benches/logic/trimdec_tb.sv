// Self-checking testbench of the trim decoder with a model of the ladder.
`timescale 1ns / 1ps

module trimdec_tb;

    localparam real VREF_MID   = 0.900;
    localparam real STEP       = 1.00298;
    localparam real VREF_TOL   = 1e-9;    // V
    localparam real RATIO_TOL  = 1e-6;
    localparam int  SETTLE     = 20;      // ns
    localparam int  MAX_PRINTS = 20;

    logic [4:0]  trim;
    logic        pd;
    wire  [31:0] sel;
    real         vref;
    logic        vref_known;

    int  checks   = 0;
    int  failures = 0;
    real previous_vref;

    trimdec_view dut (.trim(trim), .pd(pd), .sel(sel));
    maycurv_ladder_model ladder (.sel(sel), .pd(pd), .vref(vref), .known(vref_known));

    // CHECKS
    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= MAX_PRINTS)
                $display("FAIL at %t: trim %0d pd %b sel %b vref %.6f: %s",
                         $time, trim, pd, sel, vref, what);
        end
    endtask

    task automatic apply(input int code, input logic power_down);
        trim = code[4:0];
        pd   = power_down;
        #SETTLE;
    endtask

    task automatic check_running(input int code);
        check(!$isunknown(sel), "unknown select");
        check($onehot(sel), "select not one-hot");
        check(sel === 32'd1 << code, "tap other than the code");
        check(vref_known && magnitude(vref - VREF_MID * STEP ** (code - 16)) < VREF_TOL,
              "VREF off the ladder law");
    endtask

    task automatic check_power_down();
        check(sel === '1, "a tap off in power-down");
        check(vref_known && vref == 0.0, "VREF not at VSS in power-down");
    endtask

    // CODE SWEEPS
    // Every code is visited upwards and then downwards. Power-down is asserted and released at
    // each code, so every code is also entered from the all-taps state.
    task automatic sweep(input bit upwards);
        int code;
        for (int step = 0; step < 32; step++) begin
            code = upwards ? step : 31 - step;
            apply(code, 1'b0);
            check_running(code);
            if (step > 0) begin
                check(upwards ? vref > previous_vref : vref < previous_vref, "VREF not monotonic");
                check(magnitude(vref / previous_vref - (upwards ? STEP : 1.0 / STEP)) < RATIO_TOL,
                      "step other than 0.298%");
            end
            previous_vref = vref;

            apply(code, 1'b1);
            check_power_down();

            apply(code, 1'b0);
            check_running(code);
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        sweep(1'b1);
        sweep(1'b0);

        // ENDS OF THE LADDER
        apply(16, 1'b0);
        check(magnitude(vref - VREF_MID) < VREF_TOL, "VREF at code 16 other than 0.900 V");
        apply(0, 1'b0);
        check(vref > 0.8581 && vref < 0.8583, "VREF at code 0 outside 0.8581 to 0.8583 V");
        apply(31, 1'b0);
        check(vref > 0.9410 && vref < 0.9412, "VREF at code 31 outside 0.9410 to 0.9412 V");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
