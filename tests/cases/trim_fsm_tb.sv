// ============================================================================
// trim_fsm_tb.sv     Self-checking Icarus testbench for trim_fsm
// ============================================================================

`timescale 1ns / 1ps

module trim_fsm_tb;

    localparam real CLOCK_PERIOD = 25.0;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cal_start = 1'b0;
    logic       flag = 1'b0;
    logic       strobe = 1'b0;
    logic       load = 1'b0;
    logic [3:0] code_in = 4'b0000;
    logic       test;
    logic [3:0] trim;
    logic       busy;
    logic       done;
    logic       range_error;

    int checks = 0;
    int failures = 0;

    trim_fsm dut (.*);

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s (test=%b trim=%b busy=%b done=%b range_error=%b)",
                     $time, what, test, trim, busy, done, range_error);
        end
    endtask

    // Reduction XOR is used because $isunknown on a concatenation reported
    // known values as unknown in Icarus 13.
    function automatic bit outputs_known();
        return (^{test, trim, busy, done, range_error}) !== 1'bx;
    endfunction

    // Waits a whole number of clocks and lands 7 ns after a rising edge, so
    // every asynchronous input moves away from the sampling point.
    task automatic wait_clocks(input int count);
        repeat (count) @(posedge clk);
        #7;
    endtask

    task automatic pulse_cal_start();
        cal_start = 1'b1;
        wait_clocks(4);
        cal_start = 1'b0;
        wait_clocks(6);
    endtask

    task automatic pulse_load(input logic [3:0] code);
        code_in = code;
        wait_clocks(1);
        load = 1'b1;
        wait_clocks(4);
        load = 1'b0;
        wait_clocks(6);
    endtask

    // One decision of the tester: flag set from the code shown, then strobe.
    task automatic decide(input int target);
        flag = (trim > target);
        wait_clocks(5);
        strobe = 1'b1;
        wait_clocks(4);
        strobe = 1'b0;
        wait_clocks(10);
    endtask

    task automatic run_search(input int target, input int expected_code,
                              input bit expected_error);
        pulse_cal_start();
        check(test && busy && !done && trim == 4'b1000, "search entry");
        repeat (4) decide(target);
        check(!test && !busy, $sformatf("normal mode after search, target %0d", target));
        check(done, $sformatf("done after search, target %0d", target));
        check(trim == expected_code,
              $sformatf("code %0d for target %0d, expected %0d", trim, target, expected_code));
        check(range_error == expected_error,
              $sformatf("range_error for target %0d", target));
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        // reset state
        $timeformat(-9, 1, " ns", 10);
        #1 rst_n = 1'b0;
        #2;
        check(outputs_known(), "outputs known in reset");
        wait_clocks(4);
        rst_n = 1'b1;
        wait_clocks(2);
        check(outputs_known(), "outputs known after reset");
        check(!test && !busy && !done && !range_error && trim == 4'b1000, "reset state");

        // strobe glitches during a search
        pulse_cal_start();
        check(test && busy && trim == 4'b1000, "calibration entered");
        flag = 1'b1;
        wait_clocks(5);
        strobe = 1'b1;
        #(CLOCK_PERIOD);
        strobe = 1'b0;
        wait_clocks(10);
        check(busy && trim == 4'b1000, "one-clock strobe glitch ignored");
        strobe = 1'b1;
        #10;
        strobe = 1'b0;
        wait_clocks(10);
        check(busy && trim == 4'b1000, "10 ns strobe glitch ignored");
        strobe = 1'b1;
        wait_clocks(4);
        strobe = 1'b0;
        wait_clocks(10);
        check(busy && trim == 4'b0100, "full strobe taken after glitches");

        // reset during a search
        rst_n = 1'b0;
        #5;
        check(!test && !busy && trim == 4'b1000, "reset during search");
        wait_clocks(2);
        rst_n = 1'b1;
        wait_clocks(4);
        check(outputs_known(), "outputs known after second reset");

        // searches
        run_search(5, 5, 1'b0);
        run_search(0, 0, 1'b1);
        run_search(15, 15, 1'b1);
        run_search(1, 1, 1'b0);
        run_search(14, 14, 1'b0);

        // load in normal mode
        pulse_load(4'b0011);
        check(trim == 4'b0011 && !done && !range_error && !test, "load in normal mode");

        // load and cal_start ignored during a search
        pulse_cal_start();
        pulse_load(4'b0110);
        check(busy && trim == 4'b1000, "load ignored during search");
        pulse_cal_start();
        decide(9);
        check(busy && trim == 4'b1100, "cal_start ignored during search");
        repeat (3) decide(9);
        check(!busy && done && trim == 4'b1001, "search completes after ignored commands");

        // load clears done
        pulse_load(4'b1010);
        check(trim == 4'b1010 && !done, "load clears done");

        if (failures == 0)
            $display("trim_fsm_tb: %0d checks, 0 failures", checks);
        else
            $fatal(1, "trim_fsm_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Watchdog
    // ------------------------------------------------------------------------

    initial begin
        #200_000;
        $fatal(1, "trim_fsm_tb: watchdog expired");
    end

endmodule
