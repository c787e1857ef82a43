// ============================================================================
// logic_reset_tb.sv  Unknown outputs of trim_fsm after reset
// ============================================================================

`timescale 1ns / 1ps

module logic_reset_tb;

    localparam real CLOCK_PERIOD = 25.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cal_start = 1'bx;
    logic       flag = 1'bx;
    logic       strobe = 1'bx;
    logic       load = 1'bx;
    logic [3:0] code_in = 4'bxxxx;
    logic       test;
    logic [3:0] trim;
    logic       busy;
    logic       done;
    logic       range_error;

    trim_fsm dut (.*);

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Sampling
    // ------------------------------------------------------------------------

    bit counting = 1'b0;
    int samples = 0;
    int unknown = 0;

    function automatic string output_name(input int index);
        case (index)
            7:       return "test";
            6:       return "trim[3]";
            5:       return "trim[2]";
            4:       return "trim[1]";
            3:       return "trim[0]";
            2:       return "busy";
            1:       return "done";
            default: return "range_error";
        endcase
    endfunction

    // Bits are compared one by one because $isunknown on a concatenation
    // reported known values as unknown in Icarus 13.
    task automatic sample();
        logic [7:0] outputs;

        outputs = {test, trim, busy, done, range_error};
        samples++;
        for (int index = 7; index >= 0; index--)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknown++;
                $display("UNKNOWN at %0t: %s = %b", $time, output_name(index), outputs[index]);
            end
    endtask

    always @(negedge clk)
        if (counting)
            sample();

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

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

    task automatic pulse_load();
        load = 1'b1;
        wait_clocks(4);
        load = 1'b0;
        wait_clocks(6);
    endtask

    task automatic assert_reset();
        #3;
        rst_n = 1'b0;
        #1;
        sample();
    endtask

    // A simple tester whose search ends at code 0110
    task automatic decide();
        flag = (trim > 4'd6);
        wait_clocks(5);
        strobe = 1'b1;
        wait_clocks(4);
        strobe = 1'b0;
        wait_clocks(6);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 10);

        // power-up with floating inputs, then reset
        wait_clocks(3);
        assert_reset();
        counting = 1'b1;
        wait_clocks(2);
        cal_start = 1'b0;
        flag      = 1'b0;
        strobe    = 1'b0;
        load      = 1'b0;
        code_in   = 4'b0000;
        wait_clocks(3);
        rst_n = 1'b1;
        wait_clocks(20);

        // a search cut by reset
        pulse_cal_start();
        decide();
        decide();
        assert_reset();
        wait_clocks(3);
        rst_n = 1'b1;
        wait_clocks(10);

        // a whole search, a load and a reset in normal mode
        pulse_cal_start();
        repeat (4) decide();
        wait_clocks(10);
        code_in = 4'b1011;
        pulse_load();
        assert_reset();
        wait_clocks(3);
        rst_n = 1'b1;
        wait_clocks(20);

        $display("logic_reset_tb: %0d samples, %0d unknown outputs", samples, unknown);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Watchdog
    // ------------------------------------------------------------------------

    initial begin
        #1_000_000;
        $fatal(1, "logic_reset_tb: watchdog expired");
    end

endmodule
