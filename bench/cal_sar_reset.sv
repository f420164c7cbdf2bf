// ----------------------------------------------------------------------
// cal_sar_reset.sv
// Known outputs after reset from an unknown power-up
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_sar_reset;

    localparam real PERIOD_NS   = 50.0;
    localparam int  STATES      = 12;
    localparam int  CHECK_EDGES = 5;

    logic CLK   = 1'b0;
    logic RST_N = 1'bx;

    always #(PERIOD_NS / 2) CLK = ~CLK;

    // ------------------------------------------------------------------
    // One logic per input state
    // ------------------------------------------------------------------

    // CAL_EN low and high against CMP 0, 1 and unknown, awake and asleep,
    // state 0 rightmost
    logic [STATES-1:0] enable     = 12'b111000_111000;
    logic [STATES-1:0] comparator = 12'bx10x10_x10x10;
    logic [STATES-1:0] sleep      = 12'b111111_000000;
    logic [8:0]        outputs [0:STATES-1];

    for (genvar state = 0; state < STATES; state++) begin : states
        logic [6:0] code;
        logic       done;
        logic       range;

        cal_sar logic_core (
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
            for (int position = 0; position < 9; position++)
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
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("cal_sar_reset complete");
        $finish(0);
    end

endmodule
