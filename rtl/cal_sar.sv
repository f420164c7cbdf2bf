// ----------------------------------------------------------------------
// cal_sar.sv
// Offset calibration search shared by the channels
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_sar #(
    parameter int CHANNELS = 1
) (
    input  logic                  CLK,
    input  logic                  RST_N,
    input  logic [CHANNELS-1:0]   CAL_EN,
    input  logic [CHANNELS-1:0]   PD,
    input  logic [CHANNELS-1:0]   CMP,
    output logic [7*CHANNELS-1:0] CODE,
    output logic [CHANNELS-1:0]   CAL_DONE,
    output logic [CHANNELS-1:0]   CAL_RANGE
);

    localparam logic [6:0] CODE_MIDDLE = 7'b1000000;
    localparam logic [6:0] CODE_LOW    = 7'b0000000;
    localparam logic [6:0] CODE_HIGH   = 7'b1111111;

    // ------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------

    logic [1:0] reset_chain;
    logic       reset_n;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_chain <= 2'b00;
        else        reset_chain <= {reset_chain[0], 1'b1};
    end

    assign reset_n = reset_chain[1];

    // ------------------------------------------------------------------
    // Enable and power-down synchronisers
    // ------------------------------------------------------------------

    logic [CHANNELS-1:0] enable_first;
    logic [CHANNELS-1:0] enable_second;
    logic [CHANNELS-1:0] enable_last;
    logic [CHANNELS-1:0] sleep_first;
    logic [CHANNELS-1:0] asleep;
    logic [CHANNELS-1:0] seen;

    // A channel counts as asleep until its PD has been sampled, as CAL_EN is
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            enable_first  <= '0;
            enable_second <= '0;
            enable_last   <= '0;
            sleep_first   <= '1;
            asleep        <= '1;
        end else begin
            enable_first  <= CAL_EN;
            enable_second <= enable_first;
            enable_last   <= enable_second;
            sleep_first   <= PD;
            asleep        <= sleep_first;
        end
    end

    // A CAL_EN already high at reset release counts as a rising edge, and
    // an edge seen while asleep is dropped.
    assign seen = enable_second & ~enable_last & ~asleep;

    // ------------------------------------------------------------------
    // Search control
    // ------------------------------------------------------------------

    logic [6:0]          trial;
    logic [CHANNELS-1:0] active;
    logic [CHANNELS-1:0] held;
    logic [CHANNELS-1:0] staying;
    logic [CHANNELS-1:0] waiting;
    logic [CHANNELS-1:0] joining;
    logic                searching;
    logic                restart;
    logic                start;

    // A channel going to sleep leaves the search and any held request
    assign staying   = active & ~asleep;
    assign waiting   = (held | seen) & ~asleep;
    assign searching = (trial != 7'b0000000) && (staying != '0);

    // An edge of a channel in the running search restarts it from code 64,
    // since the bit counter is shared. Any other edge waits for the end.
    assign restart = searching && ((seen & staying) != '0);
    assign start   = restart || (!searching && (waiting != '0));
    assign joining = restart ? (staying | waiting) : waiting;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            trial  <= 7'b0000000;
            active <= '0;
            held   <= '0;
        end else if (start) begin
            trial  <= CODE_MIDDLE;
            active <= joining;
            held   <= '0;
        end else if (searching) begin
            trial  <= trial >> 1;
            active <= trial[0] ? '0 : staying;
            held   <= waiting;
        end else begin
            trial  <= 7'b0000000;
            active <= '0;
            held   <= '0;
        end
    end

    // ------------------------------------------------------------------
    // Codes and flags of each channel
    // ------------------------------------------------------------------

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            CODE      <= {CHANNELS{CODE_MIDDLE}};
            CAL_DONE  <= '0;
            CAL_RANGE <= '0;
        end else begin
            for (int channel = 0; channel < CHANNELS; channel++) begin
                logic [6:0] code;
                logic [6:0] decided;

                // CMP was taken by the comparator at the falling edge and held since
                code    = CODE[7 * channel +: 7];
                decided = CMP[channel] ? code : (code & ~trial);

                if (start && joining[channel]) begin
                    CODE[7 * channel +: 7] <= CODE_MIDDLE;
                    CAL_DONE[channel]      <= 1'b0;
                    CAL_RANGE[channel]     <= 1'b0;
                end else if (seen[channel]) begin
                    // held behind the running search
                    CAL_DONE[channel]      <= 1'b0;
                    CAL_RANGE[channel]     <= 1'b0;
                end else if (searching && staying[channel]) begin
                    CODE[7 * channel +: 7] <= decided | (trial >> 1);
                    if (trial[0]) begin
                        CAL_DONE[channel]  <= 1'b1;
                        CAL_RANGE[channel] <= (decided == CODE_LOW) || (decided == CODE_HIGH);
                    end
                end
            end
        end
    end

endmodule
