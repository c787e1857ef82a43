// ============================================================================
// logic_tb.sv        Self-checking testbench of trim_fsm
// ============================================================================

`timescale 1ns / 1ps

module logic_tb;

    localparam real CLOCK_PERIOD = 25.0;
    localparam int  MAX_ROWS     = 512;

    // Tester styles
    localparam int ON_TIME = 0;
    localparam int LATE    = 1;
    localparam int AT_EDGE = 2;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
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

    trim_fsm dut (.*);

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // ------------------------------------------------------------------------
    // Flag table
    // ------------------------------------------------------------------------

    // One row for each process offset: the scale of every Gm at code 1000,
    // the flag at each code (bit n for code n), the best code and whether
    // the search must end with range_error.
    real         process_scale [MAX_ROWS];
    logic [15:0] flag_row      [MAX_ROWS];
    int          best_code     [MAX_ROWS];
    int          range_end     [MAX_ROWS];
    int          rows = 0;

    task automatic read_table();
        string       path;
        int          file;
        real         scale;
        logic [15:0] flags;
        int          best;
        int          at_end;

        if (!$value$plusargs("table=%s", path))
            $fatal(1, "logic_tb: no +table=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "logic_tb: cannot open %s", path);

        while (!$feof(file) && $fscanf(file, "%f %b %d %d\n", scale, flags, best, at_end) == 4) begin
            if (rows == MAX_ROWS)
                $fatal(1, "logic_tb: more than %0d rows in %s", MAX_ROWS, path);
            process_scale[rows] = scale;
            flag_row[rows]      = flags;
            best_code[rows]     = best;
            range_end[rows]     = at_end;
            rows++;
        end
        if (!$feof(file))
            $fatal(1, "logic_tb: unreadable line after row %0d of %s", rows, path);
        $fclose(file);
        if (rows == 0)
            $fatal(1, "logic_tb: %s holds no row", path);
    endtask

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    string case_name;
    int    case_checks;
    int    case_failures;
    int    checks = 0;
    int    failures = 0;

    task automatic begin_case(input string name);
        case_name     = name;
        case_checks   = 0;
        case_failures = 0;
    endtask

    task automatic end_case();
        $display("case %s: %0d checks, %0d failures", case_name, case_checks, case_failures);
        checks   += case_checks;
        failures += case_failures;
    endtask

    task automatic check(input bit condition, input string what);
        case_checks++;
        if (!condition) begin
            case_failures++;
            $display("FAIL %s at %0t: %s (test=%b trim=%b busy=%b done=%b range_error=%b)",
                     case_name, $time, what, test, trim, busy, done, range_error);
        end
    endtask

    // ------------------------------------------------------------------------
    // Tester
    // ------------------------------------------------------------------------

    // Every input moves at the same phase after a rising clock edge, so no
    // asynchronous input ever changes on an edge. The phase changes from
    // search to search.
    real phase = 7.0;

    task automatic set_phase(input real value);
        phase = value;
        @(posedge clk);
        #(phase);
    endtask

    task automatic wait_clocks(input int count);
        if (count > 0) begin
            repeat (count) @(posedge clk);
            #(phase);
        end
    endtask

    task automatic start_calibration();
        cal_start = 1'b1;
        wait_clocks(4);
        cal_start = 1'b0;
        wait_clocks(6);
    endtask

    task automatic load_code(input logic [3:0] code);
        code_in = code;
        wait_clocks(1);
        load = 1'b1;
        wait_clocks(4);
        load = 1'b0;
        wait_clocks(6);
    endtask

    // One decision at the code shown. ON_TIME sets the flag as soon as the
    // code is seen. LATE holds the wrong flag until 3 clocks before strobe,
    // the latest that the tester may settle. AT_EDGE holds the wrong flag
    // until strobe rises, which breaks the tester's rule by 3 clocks.
    task automatic decide(input logic [15:0] flags, input int style,
                          input int lead, input int high);
        logic right;

        right = flags[trim];
        flag  = (style == ON_TIME) ? right : ~right;
        wait_clocks(lead - 3);
        if (style == LATE)
            flag = right;
        wait_clocks(3);
        strobe = 1'b1;
        if (style == AT_EDGE)
            flag = right;
        wait_clocks(high);
        strobe = 1'b0;
        wait_clocks(6);
    endtask

    function automatic string row_name(input int row);
        return $sformatf("process scale %.4f", process_scale[row]);
    endfunction

    task automatic check_entry(input int row);
        check(test && busy && !done && !range_error && trim == 4'b1000,
              $sformatf("calibration entry, %s", row_name(row)));
    endtask

    task automatic check_result(input int row);
        check(!test && !busy && done,
              $sformatf("normal mode and done after the search, %s", row_name(row)));
        check(trim == best_code[row],
              $sformatf("code %b, best %b, %s", trim, best_code[row][3:0], row_name(row)));
        check(range_error == range_end[row],
              $sformatf("range_error %b, expected %0d, %s", range_error, range_end[row],
                        row_name(row)));
    endtask

    task automatic search(input int row, input int style);
        set_phase(1.0 + ((row * 7 + style * 5) % 23));
        start_calibration();
        check_entry(row);
        for (int step = 0; step < 4; step++) begin
            decide(flag_row[row], style, 5 + row % 3, 3 + (row + step) % 3);
            if (step < 3)
                check(test && busy && !done,
                      $sformatf("still calibrating after decision %0d, %s", step + 1,
                                row_name(row)));
        end
        check_result(row);
    endtask

    // ------------------------------------------------------------------------
    // Rows used by the single cases
    // ------------------------------------------------------------------------

    function automatic int row_with_best(input int code);
        for (int row = 0; row < rows; row++)
            if (best_code[row] == code)
                return row;
        $fatal(1, "logic_tb: no row with best code %0d", code);
        return 0;
    endfunction

    function automatic int slowest_row();
        int found = 0;
        for (int row = 1; row < rows; row++)
            if (process_scale[row] < process_scale[found])
                found = row;
        return found;
    endfunction

    function automatic int fastest_row();
        int found = 0;
        for (int row = 1; row < rows; row++)
            if (process_scale[row] > process_scale[found])
                found = row;
        return found;
    endfunction

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        int         row;
        logic [3:0] trial_code;

        $timeformat(-9, 1, " ns", 10);
        read_table();

        // reset state
        begin_case("reset_state");
        set_phase(7.0);
        wait_clocks(4);
        rst_n = 1'b1;
        wait_clocks(4);
        check(!test && !busy && !done && !range_error && trim == 4'b1000,
              "normal mode at code 1000 after reset");
        end_case();

        // every process offset
        begin_case("sweep");
        for (int index = 0; index < rows; index++)
            search(index, ON_TIME);
        end_case();

        begin_case("flag_at_strobe_edge");
        for (int index = 0; index < rows; index++)
            search(index, AT_EDGE);
        end_case();

        begin_case("late_flag");
        for (int index = 0; index < rows; index++)
            search(index, LATE);
        end_case();

        // 10 ns strobe pulses at every phase of the clock, with the wrong
        // flag, before each decision
        begin_case("strobe_glitch");
        row = row_with_best(5);
        set_phase(3.0);
        start_calibration();
        check_entry(row);
        for (int step = 0; step < 4; step++) begin
            trial_code = trim;
            flag = ~flag_row[row][trim];
            for (int offset = 0; offset < 25; offset++) begin
                @(posedge clk);
                #(offset + 0.5);
                strobe = 1'b1;
                #10.0;
                strobe = 1'b0;
                wait_clocks(6);
                check(busy && trim == trial_code,
                      $sformatf("10 ns strobe %0.1f ns after an edge ignored, code %b",
                                offset + 0.5, trial_code));
            end
            decide(flag_row[row], ON_TIME, 5, 3);
        end
        check_result(row);
        end_case();

        // reset after each number of decisions, between strobes and with
        // strobe high
        begin_case("reset_in_search");
        row = row_with_best(10);
        for (int taken = 0; taken < 4; taken++) begin
            for (int strobe_high = 0; strobe_high < 2; strobe_high++) begin
                set_phase(4.0 + 5 * taken + 2 * strobe_high);
                start_calibration();
                check_entry(row);
                for (int step = 0; step < taken; step++)
                    decide(flag_row[row], ON_TIME, 5, 3);
                if (strobe_high) begin
                    flag = flag_row[row][trim];
                    wait_clocks(4);
                    strobe = 1'b1;
                    wait_clocks(2);
                end

                #(CLOCK_PERIOD / 3);
                rst_n = 1'b0;
                #1.0;
                check(!test && !busy && !done && !range_error && trim == 4'b1000,
                      $sformatf("reset after %0d decisions%s", taken,
                                strobe_high ? " with strobe high" : ""));
                strobe = 1'b0;
                wait_clocks(3);
                rst_n = 1'b1;
                wait_clocks(6);
                check(!test && !busy && !done && trim == 4'b1000, "normal mode after the reset");

                search(row, ON_TIME);
            end
        end
        end_case();

        // load during a search is ignored, in normal mode it writes the code
        begin_case("load_in_search");
        row = row_with_best(6);
        set_phase(11.0);
        start_calibration();
        check_entry(row);
        decide(flag_row[row], ON_TIME, 5, 3);
        trial_code = trim;
        load_code(~best_code[row][3:0]);
        check(test && busy && trim == trial_code, "load during the search ignored");
        for (int step = 1; step < 4; step++)
            decide(flag_row[row], ON_TIME, 5, 3);
        check_result(row);
        load_code(4'b0011);
        check(!test && !busy && !done && !range_error && trim == 4'b0011,
              "load in normal mode writes code_in");
        end_case();

        // both ends of the range
        begin_case("range_low");
        row = fastest_row();
        search(row, ON_TIME);
        check(trim == 4'b0000 && range_error, "fastest process ends at 0000 with range_error");
        end_case();

        begin_case("range_high");
        row = slowest_row();
        search(row, ON_TIME);
        check(trim == 4'b1111 && range_error, "slowest process ends at 1111 with range_error");
        end_case();

        $display("logic_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

    // ------------------------------------------------------------------------
    // Watchdog
    // ------------------------------------------------------------------------

    initial begin
        #50_000_000;
        $fatal(1, "logic_tb: watchdog expired");
    end

endmodule
