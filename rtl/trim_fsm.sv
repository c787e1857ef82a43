// ============================================================================
// trim_fsm.sv        Bias trim search and mode control
// ============================================================================

`timescale 1ns / 1ps

module trim_fsm (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       flag,
    input  logic       strobe,
    input  logic       load,
    input  logic [3:0] code_in,
    output logic       test,
    output logic [3:0] trim,
    output logic       busy,
    output logic       done,
    output logic       range_error
);

    localparam logic [3:0] MID_CODE = 4'b1000;

    // ------------------------------------------------------------------------
    // Input synchronisers
    // ------------------------------------------------------------------------

    logic [1:0] cal_start_sync;
    logic [1:0] load_sync;
    logic [1:0] strobe_sync;
    logic [1:0] flag_sync;
    logic       cal_start_last;
    logic       load_last;
    logic [1:0] strobe_history;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_start_sync <= '0;
            load_sync      <= '0;
            strobe_sync    <= '0;
            flag_sync      <= '0;
            cal_start_last <= 1'b0;
            load_last      <= 1'b0;
            strobe_history <= '0;
        end else begin
            cal_start_sync <= {cal_start_sync[0], cal_start};
            load_sync      <= {load_sync[0], load};
            strobe_sync    <= {strobe_sync[0], strobe};
            flag_sync      <= {flag_sync[0], flag};
            cal_start_last <= cal_start_sync[1];
            load_last      <= load_sync[1];
            strobe_history <= {strobe_history[0], strobe_sync[1]};
        end
    end

    // Edge detection
    logic cal_start_rise;
    logic load_rise;
    logic strobe_accept;

    assign cal_start_rise = cal_start_sync[1] & ~cal_start_last;
    assign load_rise      = load_sync[1] & ~load_last;

    // A strobe counts once it has been seen high on two clocks in a row after
    // a low one. A pulse of one clock or less is dropped, while a pulse
    // between one and two clocks long can still be taken.
    assign strobe_accept = strobe_sync[1] & strobe_history[0] & ~strobe_history[1];

    // ------------------------------------------------------------------------
    // Successive approximation
    // ------------------------------------------------------------------------

    logic       searching;
    logic [1:0] bit_index;
    logic       flag_seen_high;
    logic       flag_seen_low;
    logic [3:0] trial_bit;
    logic [3:0] decided_code;

    assign trial_bit    = 4'b0001 << bit_index;
    assign decided_code = flag_sync[1] ? (trim & ~trial_bit) : trim;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            searching      <= 1'b0;
            bit_index      <= 2'd3;
            trim           <= MID_CODE;
            done           <= 1'b0;
            range_error    <= 1'b0;
            flag_seen_high <= 1'b0;
            flag_seen_low  <= 1'b0;
        end else if (!searching) begin
            if (cal_start_rise) begin
                searching      <= 1'b1;
                bit_index      <= 2'd3;
                trim           <= MID_CODE;
                done           <= 1'b0;
                range_error    <= 1'b0;
                flag_seen_high <= 1'b0;
                flag_seen_low  <= 1'b0;
            end else if (load_rise) begin
                trim        <= code_in;
                done        <= 1'b0;
                range_error <= 1'b0;
            end
        end else if (strobe_accept) begin
            // flag is read one clock after the synchronised strobe edge
            trim           <= decided_code | (trial_bit >> 1);
            bit_index      <= bit_index - 2'd1;
            flag_seen_high <= flag_seen_high | flag_sync[1];
            flag_seen_low  <= flag_seen_low | ~flag_sync[1];

            if (bit_index == 2'd0) begin
                searching   <= 1'b0;
                done        <= 1'b1;
                range_error <= flag_sync[1] ? ~flag_seen_low : ~flag_seen_high;
            end
        end
    end

    // ------------------------------------------------------------------------
    // Mode outputs
    // ------------------------------------------------------------------------

    assign test = searching;
    assign busy = searching;

endmodule

// ============================================================================
// Co-simulation wrapper
// ============================================================================

// d_cosim hands ports over in declaration order with the leftmost bit of each
// vector first, so ascending ranges make node n of the instance line bit n.
//
//   pins_in    0 clk  1 rst_n  2 cal_start  3 flag  4 strobe  5 load
//              6..9 code_in[3:0]
//   pins_out   0 test  1..4 trim[3:0]  5 busy  6 done  7 range_error

module trim_fsm_cosim (
    input  logic [0:9] pins_in,
    output logic [0:7] pins_out
);

    trim_fsm core (
        .clk         (pins_in[0]),
        .rst_n       (pins_in[1]),
        .cal_start   (pins_in[2]),
        .flag        (pins_in[3]),
        .strobe      (pins_in[4]),
        .load        (pins_in[5]),
        .code_in     (pins_in[6:9]),
        .test        (pins_out[0]),
        .trim        (pins_out[1:4]),
        .busy        (pins_out[5]),
        .done        (pins_out[6]),
        .range_error (pins_out[7])
    );

endmodule
