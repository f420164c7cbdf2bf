// ----------------------------------------------------------------------
// cal_sar_bench.sv
// Self-checking bench of the calibration logic
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_sar_bench;

    localparam real PERIOD_NS     = 50.0;
    localparam real STEP_UA       = 0.625;
    localparam real LATCH_NS      = 2.0;
    localparam real TOLERANCE_UA  = 1.0e-9;
    localparam int  HOLD_EDGES    = 6;

    // CAL_DONE rises on the tenth rising edge counted from the first that
    // samples CAL_EN high, after two synchroniser edges, the start edge and
    // seven decisions. The reset synchroniser adds two edges after RST_N.
    localparam int  SEARCH_EDGES  = 10;
    localparam int  RELEASE_EDGES = 2;

    logic       CLK    = 1'b0;
    logic       RST_N  = 1'b1;
    logic       CAL_EN = 1'b0;
    logic       PD     = 1'b0;
    logic       CMP;
    logic [6:0] CODE;
    logic       CAL_DONE;
    logic       CAL_RANGE;

    cal_sar logic_core (.*);

    always #(PERIOD_NS / 2) CLK = ~CLK;

    // ------------------------------------------------------------------
    // Loop model
    // ------------------------------------------------------------------

    real imbalance_ua  = 0.0;
    real offset_ua     = 0.0;
    real comparator_ua = 0.0;

    // Differential input current after the DAC, in uA
    function automatic real input_ua(logic [6:0] code);
        return imbalance_ua + offset_ua - STEP_UA * ($itor(code) - 64.0);
    endfunction

    function automatic logic decision(logic [6:0] code);
        return input_ua(code) > comparator_ua;
    endfunction

    // The comparator decides while CLK is low and its latch holds CMP
    // through the high phase, so CMP is unknown until the first decision.
    initial CMP = 1'bx;
    always @(negedge CLK) CMP <= #(LATCH_NS) decision(CODE);

    // ------------------------------------------------------------------
    // Reference search
    // ------------------------------------------------------------------

    logic [6:0] expected [0:7];

    // expected[0] is CODE after the start edge, expected[k] after the k-th
    // decision and expected[7] the result
    task automatic reference_search;
        logic [6:0] code;
        code = 7'b1000000;
        expected[0] = code;
        for (int position = 6; position >= 0; position--) begin
            if (!decision(code)) code[position] = 1'b0;
            if (position > 0) code[position - 1] = 1'b1;
            expected[7 - position] = code;
        end
    endtask

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    int    failures = 0;
    string scenario = "power-up";

    task automatic check(input logic good, input string message);
        if (good !== 1'b1) begin
            failures++;
            $display("failure: %s: %s", scenario, message);
        end
    endtask

    task automatic check_outputs(input logic [6:0] code, input logic done,
                                 input logic range, input string where);
        // Icarus misreads $isunknown of a concatenation here, so the
        // reduction XOR, unknown for any X or Z bit, stands in for it.
        check((^{CODE, CAL_DONE, CAL_RANGE}) !== 1'bx,
              $sformatf("%s, unknown output CODE %b CAL_DONE %b CAL_RANGE %b",
                        where, CODE, CAL_DONE, CAL_RANGE));
        check(CODE === code,
              $sformatf("%s, CODE %0d, expected %0d", where, CODE, code));
        check(CAL_DONE === done,
              $sformatf("%s, CAL_DONE %b, expected %b", where, CAL_DONE, done));
        check(CAL_RANGE === range,
              $sformatf("%s, CAL_RANGE %b, expected %b", where, CAL_RANGE, range));
    endtask

    task automatic edge_after;
        @(posedge CLK);
        #1;
    endtask

    // Inputs move in the low phase, clear of both clock edges
    task automatic low_phase;
        @(negedge CLK);
        #10;
    endtask

    // ------------------------------------------------------------------
    // Search from a CAL_EN edge
    // ------------------------------------------------------------------

    logic [127:0] codes_reached = '0;
    int           measured_edges;
    logic [6:0]   code_before_wake;

    // Follows a search from the first edge that samples CAL_EN high, which
    // is edge first_edge. An earlier search may still move CODE before the
    // start, and code_known is then low.
    task automatic follow_search(input int first_edge, input logic code_known,
                                 input logic [6:0] code_before,
                                 input logic done_before, input logic range_before);
        logic       range_expected;
        real        residual_ua;
        int         done_edge;
        logic [6:0] result;
        reference_search();
        result         = expected[7];
        range_expected = (result == 7'd0) || (result == 7'd127);
        done_edge      = 0;
        // CAL_DONE keeps its old value through the two synchroniser edges
        // and falls on the start edge, in the cycle that sees the edge (D1)
        for (int edge_count = first_edge; edge_count < first_edge + SEARCH_EDGES; edge_count++) begin
            edge_after();
            if (CAL_DONE === 1'b1 && done_edge == 0 && edge_count >= first_edge + 2)
                done_edge = edge_count - first_edge + 1;
            if (edge_count < first_edge + 2)
                check_outputs(code_known ? code_before : CODE, done_before, range_before,
                              $sformatf("edge %0d before the start", edge_count));
            else if (edge_count < first_edge + SEARCH_EDGES - 1)
                check_outputs(expected[edge_count - first_edge - 2], 1'b0, 1'b0,
                              $sformatf("search edge %0d", edge_count));
            else
                check_outputs(result, 1'b1, range_expected,
                              $sformatf("last search edge %0d", edge_count));
        end
        measured_edges = done_edge;
        check(done_edge == SEARCH_EDGES,
              $sformatf("CAL_DONE rose on search edge %0d, expected %0d", done_edge, SEARCH_EDGES));

        // Result held while CAL_EN stays high
        for (int edge_count = 0; edge_count < HOLD_EDGES; edge_count++) begin
            edge_after();
            check_outputs(result, 1'b1, range_expected, "hold after the search");
        end

        // Residual against the comparator's threshold
        residual_ua = input_ua(CODE) - comparator_ua;
        if (CODE > 7'd0 && CODE < 7'd127)
            check(residual_ua > 0.0 && residual_ua <= STEP_UA + TOLERANCE_UA,
                  $sformatf("residual %0.4f uA at code %0d outside (0, %0.3f] uA",
                            residual_ua, CODE, STEP_UA));
        if (input_ua(7'd0) <= comparator_ua)
            check(CODE === 7'd0 && CAL_RANGE === 1'b1,
                  $sformatf("below the range, code %0d and CAL_RANGE %b", CODE, CAL_RANGE));
        if (input_ua(7'd127) > comparator_ua)
            check(CODE === 7'd127 && CAL_RANGE === 1'b1,
                  $sformatf("above the range, code %0d and CAL_RANGE %b", CODE, CAL_RANGE));
        if (!$isunknown(CODE)) codes_reached[CODE] = 1'b1;
    endtask

    task automatic search(input real imbalance, input real offset, input real comparator,
                          input string name);
        logic [6:0] code_before;
        logic       done_before;
        logic       range_before;
        scenario = $sformatf("%s, imbalance %0.3f uA, offset %0.3f uA, comparator %0.3f uA",
                             name, imbalance, offset, comparator);
        code_before  = CODE;
        done_before  = CAL_DONE;
        range_before = CAL_RANGE;
        low_phase();
        CAL_EN = 1'b0;
        imbalance_ua  = imbalance;
        offset_ua     = offset;
        comparator_ua = comparator;
        repeat (3) begin
            edge_after();
            check_outputs(code_before, done_before, range_before, "CAL_EN low");
        end
        low_phase();
        CAL_EN = 1'b1;
        follow_search(1, 1'b1, code_before, done_before, range_before);
    endtask

    // ------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------

    // RST_N low clears CODE to 64, CAL_DONE and CAL_RANGE at once, through
    // the asynchronous clear of the reset synchroniser. After release the
    // logic stays in reset for two rising edges, and then starts a search
    // only on a CAL_EN edge, where a CAL_EN already high counts as one.
    task automatic assert_reset(input logic enable, input string where);
        low_phase();
        RST_N = 1'b0;
        #1;
        check_outputs(7'd64, 1'b0, 1'b0, $sformatf("%s, at RST_N low", where));
        CAL_EN = enable;
        for (int edge_count = 0; edge_count < 3; edge_count++) begin
            edge_after();
            check_outputs(7'd64, 1'b0, 1'b0, $sformatf("%s, clocked in reset", where));
        end
        low_phase();
        RST_N = 1'b1;
    endtask

    // ------------------------------------------------------------------
    // Power-down
    // ------------------------------------------------------------------

    // Outputs stay as they are through a number of rising edges
    task automatic check_held(input int edges, input string where);
        logic [6:0] code;
        logic       done;
        logic       range;
        code  = CODE;
        done  = CAL_DONE;
        range = CAL_RANGE;
        repeat (edges) begin
            edge_after();
            check_outputs(code, done, range, where);
        end
    endtask

    // PD rises a number of edges after the first that samples CAL_EN high.
    // Two more edges pass through the synchroniser, and the search then
    // stops with CAL_DONE low and the code as it stood.
    task automatic sleep_during_search(input int edges_before, input real imbalance);
        scenario = $sformatf("PD %0d edges into a search", edges_before);
        low_phase();
        CAL_EN = 1'b0;
        repeat (3) edge_after();
        low_phase();
        CAL_EN = 1'b1;
        imbalance_ua = imbalance;
        repeat (edges_before) edge_after();
        low_phase();
        PD = 1'b1;
        repeat (2) edge_after();
        check(CAL_DONE === 1'b0, $sformatf("CAL_DONE %b after PD rose", CAL_DONE));
        check(CAL_RANGE === 1'b0, $sformatf("CAL_RANGE %b after PD rose", CAL_RANGE));
        check_held(20, "asleep after a search cut short");
        low_phase();
        PD = 1'b0;
        check_held(20, "awake after a search cut short");
    endtask

    // ------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------

    initial begin
        // Power-up with CAL_EN low
        scenario = "power-up";
        #5;
        RST_N = 1'b0;
        #1;
        check_outputs(7'd64, 1'b0, 1'b0, "at RST_N low");
        repeat (3) begin
            edge_after();
            check_outputs(7'd64, 1'b0, 1'b0, "clocked in reset");
        end
        low_phase();
        RST_N = 1'b1;
        repeat (20) begin
            edge_after();
            check_outputs(7'd64, 1'b0, 1'b0, "idle after release");
        end

        // Imbalance across the range and beyond both ends
        for (int step = -180; step <= 180; step++)
            search(0.25 * step, 0.0, 0.0, "imbalance sweep");
        for (int code = 0; code < 128; code++) begin
            scenario = "imbalance sweep";
            check(codes_reached[code] === 1'b1, $sformatf("code %0d never reached", code));
        end

        // Offsets of both signs, input and comparator
        for (int offset_step = 0; offset_step < 6; offset_step++)
            for (int threshold_step = 0; threshold_step < 3; threshold_step++)
                for (int imbalance_step = 0; imbalance_step < 7; imbalance_step++)
                    search(-45.0 + 15.0 * imbalance_step, -7.5 + 3.0 * offset_step,
                           -2.2 + 1.75 * threshold_step, "offsets");

        // Second search from a finished one
        search(12.0, 1.5, 0.0, "first search");
        search(-20.0, 1.5, 0.0, "second search");
        check(CODE === 7'd34, $sformatf("second search ended at code %0d, expected 34", CODE));

        // A new CAL_EN edge during a search restarts it from code 64
        scenario = "restart";
        low_phase();
        CAL_EN = 1'b0;
        repeat (3) edge_after();
        low_phase();
        CAL_EN = 1'b1;
        imbalance_ua = 7.0;
        repeat (4) edge_after();
        low_phase();
        CAL_EN = 1'b0;
        edge_after();
        edge_after();
        low_phase();
        CAL_EN = 1'b1;
        imbalance_ua = -9.0;
        follow_search(1, 1'b0, 7'd64, 1'b0, 1'b0);

        // Reset mid-search with CAL_EN low at release, so no search follows
        search(5.0, 0.0, 0.0, "before reset");
        scenario = "reset mid-search, CAL_EN low at release";
        low_phase();
        CAL_EN = 1'b0;
        repeat (2) edge_after();
        low_phase();
        CAL_EN = 1'b1;
        imbalance_ua = 30.0;
        repeat (6) edge_after();
        assert_reset(1'b0, "reset mid-search");
        repeat (30) begin
            edge_after();
            check_outputs(7'd64, 1'b0, 1'b0, "idle after release");
        end
        search(-3.0, 0.0, 0.0, "first search after reset");

        // Reset mid-search with CAL_EN high throughout, so a search follows
        scenario = "reset mid-search, CAL_EN high at release";
        low_phase();
        CAL_EN = 1'b0;
        repeat (2) edge_after();
        low_phase();
        CAL_EN = 1'b1;
        imbalance_ua = -25.0;
        repeat (5) edge_after();
        assert_reset(1'b1, "reset mid-search");
        imbalance_ua = 16.0;
        repeat (RELEASE_EDGES) begin
            edge_after();
            check_outputs(7'd64, 1'b0, 1'b0, "reset synchroniser");
        end
        follow_search(RELEASE_EDGES + 1, 1'b1, 7'd64, 1'b0, 1'b0);

        // CAL_EN raised during reset from an idle, finished state
        search(2.0, 0.0, 0.0, "before reset");
        scenario = "CAL_EN raised during reset";
        low_phase();
        CAL_EN = 1'b0;
        repeat (2) edge_after();
        assert_reset(1'b1, "reset from idle");
        imbalance_ua = -38.0;
        repeat (RELEASE_EDGES) begin
            edge_after();
            check_outputs(7'd64, 1'b0, 1'b0, "reset synchroniser");
        end
        follow_search(RELEASE_EDGES + 1, 1'b1, 7'd64, 1'b0, 1'b0);

        // Code held through power-down, and after it
        search(-6.0, 0.5, 0.0, "before power-down");
        scenario = "power-down after a search";
        low_phase();
        PD = 1'b1;
        check_held(30, "asleep with the code held");
        low_phase();
        PD = 1'b0;
        check_held(30, "awake with the code held");

        // A CAL_EN edge while asleep starts nothing, then or at wake-up
        scenario = "CAL_EN edge while asleep";
        low_phase();
        CAL_EN = 1'b0;
        PD     = 1'b1;
        check_held(5, "asleep, CAL_EN low");
        low_phase();
        CAL_EN = 1'b1;
        imbalance_ua = 20.0;
        check_held(15, "asleep, CAL_EN raised");
        low_phase();
        PD = 1'b0;
        check_held(15, "awake, CAL_EN still high");

        // PD during a search, from its start edge to its last decision
        sleep_during_search(1, 14.0);
        sleep_during_search(4, -11.0);
        sleep_during_search(6, 3.0);
        search(9.0, 0.0, 0.0, "first search after one cut short");

        // CAL_EN rising in the cycle in which PD falls starts a search,
        // since both synchronisers are two flops deep.
        scenario = "CAL_EN rising as PD falls";
        low_phase();
        CAL_EN = 1'b0;
        PD     = 1'b1;
        check_held(5, "asleep, CAL_EN low");
        code_before_wake = CODE;
        low_phase();
        PD     = 1'b0;
        CAL_EN = 1'b1;
        imbalance_ua = -17.0;
        follow_search(1, 1'b1, code_before_wake, 1'b1, 1'b0);

        // PD and CAL_EN high through reset release, so no search follows
        scenario = "PD high at reset release";
        low_phase();
        CAL_EN = 1'b0;
        PD     = 1'b1;
        assert_reset(1'b1, "reset while asleep");
        repeat (RELEASE_EDGES + 10) begin
            edge_after();
            check_outputs(7'd64, 1'b0, 1'b0, "asleep after release");
        end
        low_phase();
        PD = 1'b0;
        repeat (10) begin
            edge_after();
            check_outputs(7'd64, 1'b0, 1'b0, "awake after release, no edge");
        end
        search(4.0, 0.0, 0.0, "first search after waking from reset");

        $display("search_edges = %0d", measured_edges);
        $display("failures = %0d", failures);
        $display("cal_sar_bench complete");
        $finish(0);
    end

endmodule
