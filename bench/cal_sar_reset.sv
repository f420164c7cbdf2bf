// ----------------------------------------------------------------------
// cal_sar_reset.sv
// Known outputs after reset from an unknown power-up
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_sar_reset #(
    parameter int CHANNELS = 1
);

    localparam real PERIOD_NS   = 50.0;
    localparam int  INPUTS      = 12;
    localparam int  STATES      = INPUTS ** CHANNELS;
    localparam int  WIDTH       = 9 * CHANNELS;
    localparam int  CHECK_EDGES = 5;

    logic CLK   = 1'b0;
    logic RST_N = 1'bx;

    always #(PERIOD_NS / 2) CLK = ~CLK;

    // ------------------------------------------------------------------
    // One logic per input state
    // ------------------------------------------------------------------

    // Each channel takes CAL_EN low and high against CMP 0, 1 and unknown,
    // awake and asleep, input 0 rightmost. With two channels every input
    // of one meets every input of the other.
    localparam logic [INPUTS-1:0] ENABLE     = 12'b111000_111000;
    localparam logic [INPUTS-1:0] COMPARATOR = 12'bx10x10_x10x10;
    localparam logic [INPUTS-1:0] SLEEP      = 12'b111111_000000;

    logic [CHANNELS-1:0] enable     [0:STATES-1];
    logic [CHANNELS-1:0] comparator [0:STATES-1];
    logic [CHANNELS-1:0] sleep      [0:STATES-1];
    logic [WIDTH-1:0]    outputs    [0:STATES-1];

    for (genvar state = 0; state < STATES; state++) begin : states
        logic [7*CHANNELS-1:0] code;
        logic [CHANNELS-1:0]   done;
        logic [CHANNELS-1:0]   range;

        for (genvar channel = 0; channel < CHANNELS; channel++) begin : channels
            localparam int SELECTED = (state / (INPUTS ** channel)) % INPUTS;
            assign enable[state][channel]     = ENABLE[SELECTED];
            assign comparator[state][channel] = COMPARATOR[SELECTED];
            assign sleep[state][channel]      = SLEEP[SELECTED];
        end

        cal_sar #(.CHANNELS(CHANNELS)) logic_core (
            .CLK       (CLK),
            .RST_N     (RST_N),
            .CAL_EN    (enable[state]),
            .PD        (sleep[state]),
            .CMP       (comparator[state]),
            .CODE      (code),
            .CAL_DONE  (done),
            .CAL_RANGE (range)
        );

        assign outputs[state] = {range, done, code};
    end

    // ------------------------------------------------------------------
    // Check points
    // ------------------------------------------------------------------

    int unknown_outputs = 0;

    task automatic count_unknown(input string point);
        int count;
        for (int state = 0; state < STATES; state++) begin
            count = 0;
            for (int position = 0; position < WIDTH; position++)
                if (outputs[state][position] !== 1'b0 && outputs[state][position] !== 1'b1)
                    count++;
            if (count > 0)
                $display("failure: %s, CAL_EN %b PD %b CMP %b, CAL_RANGE CAL_DONE CODE %b",
                         point, enable[state], sleep[state], comparator[state], outputs[state]);
            unknown_outputs += count;
        end
    endtask

    // RST_N stays unknown through two cycles of power-up, then holds the
    // logic in reset for three cycles. The checks end with the edge that
    // starts a search, since with CMP unknown the first decision is too.
    initial begin
        #110;
        RST_N = 1'b0;
        #1;
        count_unknown("RST_N low");
        repeat (3) @(posedge CLK);
        @(negedge CLK);
        #10;
        count_unknown("end of reset");
        RST_N = 1'b1;
        #1;
        count_unknown("RST_N high");
        for (int edge_count = 1; edge_count <= CHECK_EDGES; edge_count++) begin
            @(posedge CLK);
            #1;
            count_unknown($sformatf("edge %0d after release", edge_count));
        end
        $display("channels = %0d", CHANNELS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("cal_sar_reset complete");
        $finish(0);
    end

endmodule
