// ----------------------------------------------------------------------
// cal_sar.sv
// Offset calibration successive-approximation search
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_sar (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CAL_EN,
    input  logic       PD,
    input  logic       CMP,
    output logic [6:0] CODE,
    output logic       CAL_DONE,
    output logic       CAL_RANGE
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
    // Enable synchroniser
    // ------------------------------------------------------------------

    logic [1:0] enable_chain;
    logic       enable_last;
    logic       start;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            enable_chain <= 2'b00;
            enable_last  <= 1'b0;
        end else begin
            enable_chain <= {enable_chain[0], CAL_EN};
            enable_last  <= enable_chain[1];
        end
    end

    // ------------------------------------------------------------------
    // Power-down synchroniser
    // ------------------------------------------------------------------

    logic [1:0] sleep_chain;
    logic       asleep;

    // Taken as asleep until PD has been sampled, as CAL_EN is
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) sleep_chain <= 2'b11;
        else          sleep_chain <= {sleep_chain[0], PD};
    end

    assign asleep = sleep_chain[1];

    // A CAL_EN already high at reset release counts as a rising edge, and
    // an edge seen while asleep is dropped.
    assign start = enable_chain[1] & ~enable_last & ~asleep;

    // ------------------------------------------------------------------
    // Search
    // ------------------------------------------------------------------

    logic [6:0] trial;
    logic [6:0] decided;

    // CMP was taken by the comparator at the falling edge and held since
    assign decided = CMP ? CODE : (CODE & ~trial);

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            CODE      <= CODE_MIDDLE;
            trial     <= 7'b0000000;
            CAL_DONE  <= 1'b0;
            CAL_RANGE <= 1'b0;
        end else if (asleep) begin
            // A search cut short leaves CAL_DONE low and the code as it stands
            trial     <= 7'b0000000;
        end else if (start) begin
            CODE      <= CODE_MIDDLE;
            trial     <= CODE_MIDDLE;
            CAL_DONE  <= 1'b0;
            CAL_RANGE <= 1'b0;
        end else if (trial != 7'b0000000) begin
            CODE  <= decided | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) begin
                CAL_DONE  <= 1'b1;
                CAL_RANGE <= (decided == CODE_LOW) || (decided == CODE_HIGH);
            end
        end
    end

endmodule
