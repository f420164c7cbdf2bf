// ----------------------------------------------------------------------
// cal_sar_dual_bench.sv
// Self-checking bench of the two-channel calibration logic
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module cal_sar_dual_bench;

    localparam real PERIOD_NS     = 50.0;
    localparam real STEP_UA       = 0.625;
    localparam real LATCH_NS      = 2.0;
    localparam real TOLERANCE_UA  = 1.0e-9;
    localparam int  HOLD_EDGES    = 4;
    localparam int  NEVER         = 1 << 30;
    localparam int  WATCHDOG_NS   = 2000000;

    // A channel's CAL_EN edge is seen two rising edges after the first that
    // samples it high, and a search that starts there decides on the next
    // seven. An edge seen while another search runs starts its search on
    // the edge after that search's last decision. The reset synchroniser
    // adds two edges after RST_N.
    localparam int  SEEN_EDGES    = 2;
    localparam int  DECISIONS     = 7;
    localparam int  HELD_START    = DECISIONS + 1;
    localparam int  RELEASE_EDGES = 2;
    localparam int  LONE_EDGES    = SEEN_EDGES + DECISIONS + 1;
    localparam int  HELD_EDGES    = 17;

    localparam int  A = 0;
    localparam int  B = 1;

    logic        CLK    = 1'b0;
    logic        RST_N  = 1'b1;
    logic [1:0]  CAL_EN = 2'b00;
    logic [1:0]  PD     = 2'b10;
    logic [1:0]  CMP;
    logic [13:0] CODE;
    logic [1:0]  CAL_DONE;
    logic [1:0]  CAL_RANGE;

    cal_sar #(.CHANNELS(2)) logic_core (.*);

    always #(PERIOD_NS / 2) CLK = ~CLK;

    function automatic string name(input int channel);
        return channel == A ? "A" : "B";
    endfunction

    function automatic logic [6:0] code_of(input int channel);
        return CODE[7 * channel +: 7];
    endfunction

    // ------------------------------------------------------------------
    // Loop model of each channel
    // ------------------------------------------------------------------

    real imbalance_ua  [0:1];
    real offset_ua     [0:1];
    real comparator_ua [0:1];

    initial
        for (int channel = 0; channel < 2; channel++) begin
            imbalance_ua[channel]  = 0.0;
            offset_ua[channel]     = 0.0;
            comparator_ua[channel] = 0.0;
        end

    // Differential input current of one channel after its DAC, in uA
    function automatic real input_ua(input int channel, input logic [6:0] code);
        return imbalance_ua[channel] + offset_ua[channel] - STEP_UA * ($itor(code) - 64.0);
    endfunction

    function automatic logic decision(input int channel, input logic [6:0] code);
        return input_ua(channel, code) > comparator_ua[channel];
    endfunction

    task automatic set_loop(input int channel, input real imbalance, input real offset,
                            input real comparator);
        imbalance_ua[channel]  = imbalance;
        offset_ua[channel]     = offset;
        comparator_ua[channel] = comparator;
    endtask

    // Each comparator decides from its own channel while CLK is low, and its
    // latch holds CMP through the high phase. PD gates its clock, so a
    // channel asleep since power-up keeps CMP unknown.
    initial CMP = 2'bxx;

    for (genvar channel = 0; channel < 2; channel++) begin : comparators
        always @(negedge CLK)
            if (PD[channel] !== 1'b1)
                CMP[channel] <= #(LATCH_NS) decision(channel, CODE[7 * channel +: 7]);
    end

    // ------------------------------------------------------------------
    // Plan of each channel
    // ------------------------------------------------------------------

    // A plan gives a channel's outputs on every rising edge: the old ones
    // before its edge is seen, the old code with CAL_DONE and CAL_RANGE low
    // until its search starts, then its reference search, frozen from the
    // edge on which it last moves when it goes to sleep.
    logic [6:0] old_code   [0:1];
    logic       old_done   [0:1];
    logic       old_range  [0:1];
    int         seen_edge  [0:1];
    int         start_edge [0:1];
    int         stop_edge  [0:1];
    int         rise_edge  [0:1];
    logic       searched   [0:1];
    logic [6:0] expected   [0:15];

    // expected[8 * channel] is the code after the start edge,
    // expected[8 * channel + k] after the k-th decision
    task automatic reference_search(input int channel);
        logic [6:0] code;
        code = 7'b1000000;
        expected[8 * channel] = code;
        for (int position = 6; position >= 0; position--) begin
            if (!decision(channel, code)) code[position] = 1'b0;
            if (position > 0) code[position - 1] = 1'b1;
            expected[8 * channel + 7 - position] = code;
        end
    endtask

    task automatic plan_hold(input int channel);
        old_code[channel]   = code_of(channel);
        old_done[channel]   = CAL_DONE[channel];
        old_range[channel]  = CAL_RANGE[channel];
        seen_edge[channel]  = NEVER;
        start_edge[channel] = NEVER;
        stop_edge[channel]  = NEVER;
        searched[channel]   = 1'b0;
    endtask

    // first_edge is the first rising edge that samples CAL_EN high
    task automatic plan_search(input int channel, input int first_edge, input int start);
        plan_hold(channel);
        seen_edge[channel]  = first_edge + SEEN_EDGES;
        start_edge[channel] = start;
        rise_edge[channel]  = NEVER;
        searched[channel]   = start != NEVER;
        reference_search(channel);
    endtask

    // A channel whose PD is first sampled high on edge sleep_edge moves for
    // the last time on the next edge. PD has already stopped its comparator's
    // clock by then, so that last move takes the decision held since the
    // edge before. A held search dropped then never starts.
    task automatic plan_sleep(input int channel, input int sleep_edge);
        int         step;
        int         position;
        logic [6:0] code;
        logic       done;
        logic       range;
        logic       held_decision;
        stop_edge[channel] = sleep_edge + 1;
        step = stop_edge[channel] - start_edge[channel];
        if (step < 0) begin
            start_edge[channel] = NEVER;
            searched[channel]   = 1'b0;
        end else if (step >= 1 && step <= DECISIONS) begin
            planned(channel, sleep_edge - 1, code, done, range);
            held_decision = decision(channel, code);
            position      = DECISIONS - step;
            code          = expected[8 * channel + step - 1];
            if (!held_decision) code[position] = 1'b0;
            if (position > 0) code[position - 1] = 1'b1;
            expected[8 * channel + step] = code;
        end
    endtask

    task automatic planned(input int channel, input int number, output logic [6:0] code,
                           output logic done, output logic range);
        int step;
        if (number < seen_edge[channel]) begin
            code  = old_code[channel];
            done  = old_done[channel];
            range = old_range[channel];
        end else if (number < start_edge[channel]) begin
            code  = old_code[channel];
            done  = 1'b0;
            range = 1'b0;
        end else begin
            step  = (number < stop_edge[channel] ? number : stop_edge[channel]) - start_edge[channel];
            if (step > DECISIONS) step = DECISIONS;
            code  = expected[8 * channel + step];
            done  = step == DECISIONS;
            range = done && (code == 7'd0 || code == 7'd127);
        end
    endtask

    // ------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------

    int    failures    = 0;
    int    edge_number = 0;
    int    origin      = 0;
    string scenario    = "power-up";

    task automatic check(input logic good, input string message);
        if (good !== 1'b1) begin
            failures++;
            $display("failure: %s: %s", scenario, message);
        end
    endtask

    task automatic check_channel(input int channel, input logic [6:0] code, input logic done,
                                 input logic range, input string where);
        string label;
        label = $sformatf("%s, channel %s", where, name(channel));
        // Icarus misreads $isunknown of a concatenation here, so the
        // reduction XOR, unknown for any X or Z bit, stands in for it.
        check((^{code_of(channel), CAL_DONE[channel], CAL_RANGE[channel]}) !== 1'bx,
              $sformatf("%s, unknown output CODE %b CAL_DONE %b CAL_RANGE %b", label,
                        code_of(channel), CAL_DONE[channel], CAL_RANGE[channel]));
        check(code_of(channel) === code,
              $sformatf("%s, CODE %0d, expected %0d", label, code_of(channel), code));
        check(CAL_DONE[channel] === done,
              $sformatf("%s, CAL_DONE %b, expected %b", label, CAL_DONE[channel], done));
        check(CAL_RANGE[channel] === range,
              $sformatf("%s, CAL_RANGE %b, expected %b", label, CAL_RANGE[channel], range));
    endtask

    // Rising edges, each checked against both plans
    task automatic step(input int edges);
        logic [6:0] code;
        logic       done;
        logic       range;
        logic [1:0] done_before;
        repeat (edges) begin
            done_before = CAL_DONE;
            @(posedge CLK);
            #1;
            edge_number++;
            for (int channel = 0; channel < 2; channel++) begin
                planned(channel, edge_number, code, done, range);
                check_channel(channel, code, done, range,
                              $sformatf("edge %0d", edge_number - origin));
                if (CAL_DONE[channel] === 1'b1 && done_before[channel] !== 1'b1
                        && rise_edge[channel] == NEVER)
                    rise_edge[channel] = edge_number;
            end
        end
    endtask

    // Inputs move in the low phase, clear of both clock edges
    task automatic low_phase;
        @(negedge CLK);
        #10;
    endtask

    task automatic raise_enable(input logic [1:0] channels, output int first_edge);
        low_phase();
        CAL_EN     = CAL_EN | channels;
        first_edge = edge_number + 1;
    endtask

    // Lowers CAL_EN and holds both channels for three edges
    task automatic begin_scenario(input string description);
        scenario = description;
        origin   = edge_number;
        low_phase();
        CAL_EN = 2'b00;
        plan_hold(A);
        plan_hold(B);
        step(3);
    endtask

    // Residual of a finished search against its comparator's threshold
    task automatic check_result(input int channel);
        logic [6:0] code;
        real        residual_ua;
        code        = code_of(channel);
        residual_ua = input_ua(channel, code) - comparator_ua[channel];
        if (code > 7'd0 && code < 7'd127)
            check(residual_ua > 0.0 && residual_ua <= STEP_UA + TOLERANCE_UA,
                  $sformatf("channel %s, residual %0.4f uA at code %0d outside (0, %0.3f] uA",
                            name(channel), residual_ua, code, STEP_UA));
        if (input_ua(channel, 7'd0) <= comparator_ua[channel])
            check(code === 7'd0 && CAL_RANGE[channel] === 1'b1,
                  $sformatf("channel %s below the range, code %0d and CAL_RANGE %b",
                            name(channel), code, CAL_RANGE[channel]));
        if (input_ua(channel, 7'd127) > comparator_ua[channel])
            check(code === 7'd127 && CAL_RANGE[channel] === 1'b1,
                  $sformatf("channel %s above the range, code %0d and CAL_RANGE %b",
                            name(channel), code, CAL_RANGE[channel]));
    endtask

    // Runs until every planned search has ended, then a few edges more,
    // and checks the result of each channel that finished its search
    task automatic finish(input int extra_edges);
        int last;
        last = edge_number;
        for (int channel = 0; channel < 2; channel++)
            if (start_edge[channel] != NEVER && stop_edge[channel] == NEVER
                    && start_edge[channel] + DECISIONS > last)
                last = start_edge[channel] + DECISIONS;
        step(last - edge_number + HOLD_EDGES + extra_edges);
        for (int channel = 0; channel < 2; channel++)
            if (searched[channel] && stop_edge[channel] == NEVER) begin
                check_result(channel);
                check(rise_edge[channel] == start_edge[channel] + DECISIONS,
                      $sformatf("channel %s, CAL_DONE rose on edge %0d, expected %0d",
                                name(channel), rise_edge[channel] - origin,
                                start_edge[channel] + DECISIONS - origin));
            end
    endtask

    // ------------------------------------------------------------------
    // Reset
    // ------------------------------------------------------------------

    // RST_N low clears both channels at once. CAL_EN high at release
    // counts as an edge, seen after the two edges of the reset synchroniser.
    task automatic reset(input logic [1:0] enable, output int first_edge);
        low_phase();
        RST_N = 1'b0;
        #1;
        for (int channel = 0; channel < 2; channel++) begin
            check_channel(channel, 7'd64, 1'b0, 1'b0, "at RST_N low");
            plan_hold(channel);
        end
        CAL_EN = enable;
        step(3);
        low_phase();
        RST_N = 1'b1;
        first_edge = edge_number + RELEASE_EDGES + 1;
    endtask

    // ------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------

    // Rising edges from CAL_EN to CAL_DONE, 0 where CAL_DONE never rose
    int lone_edges  = 0;
    int joint_edges = 0;
    int held_edges  = 0;

    // One channel searched while the other holds its code (P2)
    task automatic lone(input int channel, input real imbalance, input real offset,
                        input real comparator, input real other_imbalance, input string description);
        int first;
        begin_scenario(description);
        set_loop(channel, imbalance, offset, comparator);
        set_loop(1 - channel, other_imbalance, 0.0, 0.0);
        raise_enable(2'b01 << channel, first);
        plan_search(channel, first, first + SEEN_EDGES);
        finish(0);
        lone_edges = rise_edge[channel] == NEVER ? 0 : rise_edge[channel] - first + 1;
        check(lone_edges == LONE_EDGES,
              $sformatf("lone search of %0d edges, expected %0d", lone_edges, LONE_EDGES));
    endtask

    // Both channels from edges in the same cycle
    task automatic joint(input real imbalance_a, input real imbalance_b, input string description);
        int first;
        begin_scenario(description);
        set_loop(A, imbalance_a, 1.5, -0.8);
        set_loop(B, imbalance_b, -2.0, 1.1);
        raise_enable(2'b11, first);
        plan_search(A, first, first + SEEN_EDGES);
        plan_search(B, first, first + SEEN_EDGES);
        finish(0);
        for (int channel = 0; channel < 2; channel++) begin
            joint_edges = rise_edge[channel] == NEVER ? 0 : rise_edge[channel] - first + 1;
            check(joint_edges == LONE_EDGES,
                  $sformatf("channel %s, joint search of %0d edges, expected %0d",
                            name(channel), joint_edges, LONE_EDGES));
        end
    endtask

    // The second channel's edge a number of cycles after the first's. An
    // edge seen while the first search runs is held until it ends.
    task automatic staggered(input int leader, input int delay, input real imbalance_leader,
                             input real imbalance_follower, input logic on_falling_edge,
                             input string description);
        int follower;
        int first_leader;
        int first_follower;
        int start_leader;
        int edges;
        follower = 1 - leader;
        begin_scenario(description);
        set_loop(leader, imbalance_leader, 0.7, 0.3);
        set_loop(follower, imbalance_follower, -1.2, -0.4);
        if (on_falling_edge) begin
            @(negedge CLK);
            CAL_EN[leader] = 1'b1;
            first_leader   = edge_number + 1;
        end else
            raise_enable(2'b01 << leader, first_leader);
        start_leader = first_leader + SEEN_EDGES;
        plan_search(leader, first_leader, start_leader);
        step(delay);
        if (on_falling_edge) begin
            @(negedge CLK);
            CAL_EN[follower] = 1'b1;
            first_follower   = edge_number + 1;
        end else
            raise_enable(2'b01 << follower, first_follower);
        plan_search(follower, first_follower,
                    first_follower + SEEN_EDGES > start_leader + HELD_START ?
                    first_follower + SEEN_EDGES : start_leader + HELD_START);
        finish(0);
        edges = rise_edge[follower] == NEVER ? 0 : rise_edge[follower] - first_follower + 1;
        check(edges > 0 && edges <= HELD_EDGES,
              $sformatf("held search of %0d edges, at most %0d", edges, HELD_EDGES));
        if (delay == 1) held_edges = edges;
    endtask

    // PD of one channel some edges into a joint search
    task automatic sleep_in_joint(input int sleeper, input int edges_before,
                                  input string description);
        int first;
        begin_scenario(description);
        set_loop(A, 11.0, 0.0, 0.0);
        set_loop(B, -13.0, 0.0, 0.0);
        raise_enable(2'b11, first);
        plan_search(A, first, first + SEEN_EDGES);
        plan_search(B, first, first + SEEN_EDGES);
        step(edges_before);
        low_phase();
        PD[sleeper] = 1'b1;
        plan_sleep(sleeper, edge_number + 1);
        finish(6);
        low_phase();
        PD[sleeper] = 1'b0;
        step(16);
    endtask

    // PD of a channel whose edge is held behind the other's search, for
    // a number of cycles
    task automatic sleep_while_held(input int sleeper, input int asleep_cycles,
                                    input string description);
        int runner;
        int first_runner;
        int first_sleeper;
        int sleep_edge;
        runner = 1 - sleeper;
        begin_scenario(description);
        set_loop(runner, -21.0, 0.0, 0.0);
        set_loop(sleeper, 17.0, 0.0, 0.0);
        raise_enable(2'b01 << runner, first_runner);
        plan_search(runner, first_runner, first_runner + SEEN_EDGES);
        step(1);
        raise_enable(2'b01 << sleeper, first_sleeper);
        plan_search(sleeper, first_sleeper, first_runner + SEEN_EDGES + HELD_START);
        step(3);
        low_phase();
        PD[sleeper] = 1'b1;
        sleep_edge  = edge_number + 1;
        plan_sleep(sleeper, sleep_edge);
        step(asleep_cycles);
        low_phase();
        PD[sleeper] = 1'b0;
        finish(20);
    endtask

    // A search of A, with B idle, joined or held, then new edges of the
    // channels in again. An edge of a channel in the search restarts it
    // from code 64 with every channel in it and every held one. The loops
    // change only after the edge before the restart, since the comparators
    // decide for the old search until then.
    localparam int IDLE   = 0;
    localparam int JOINED = 1;
    localparam int HELD   = 2;

    task automatic restart(input logic [1:0] again, input int partner,
                           input real imbalance_a, input real imbalance_b,
                           input int edges_before, input string description);
        int first;
        int first_held;
        int second;
        begin_scenario(description);
        set_loop(A, 9.0, 0.0, 0.0);
        set_loop(B, -31.0, 0.0, 0.0);
        raise_enable(partner == JOINED ? 2'b11 : 2'b01, first);
        plan_search(A, first, first + SEEN_EDGES);
        if (partner == JOINED) plan_search(B, first, first + SEEN_EDGES);
        step(1);
        if (partner == HELD) begin
            raise_enable(2'b10, first_held);
            plan_search(B, first_held, first + SEEN_EDGES + HELD_START);
        end
        step(edges_before);
        low_phase();
        CAL_EN = CAL_EN & ~again;
        step(1);
        raise_enable(again, second);
        step(SEEN_EDGES);
        set_loop(A, imbalance_a, 0.0, 0.0);
        set_loop(B, imbalance_b, 0.0, 0.0);
        for (int channel = 0; channel < 2; channel++)
            if (again[channel] || partner != IDLE)
                plan_search(channel, second, second + SEEN_EDGES);
        finish(0);
    endtask

    // ------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------

    int first;
    int first_b;
    int sleep_edge;

    // A starts and B's edge follows one cycle later, held behind A's search
    task automatic hold_b_behind_a(input real imbalance_a, input real imbalance_b);
        set_loop(A, imbalance_a, 0.0, 0.0);
        set_loop(B, imbalance_b, 0.0, 0.0);
        raise_enable(2'b01, first);
        plan_search(A, first, first + SEEN_EDGES);
        step(1);
        raise_enable(2'b10, first_b);
        plan_search(B, first_b, first + SEEN_EDGES + HELD_START);
    endtask

    initial begin
        // Power-up with B asleep, its comparator never clocked
        scenario = "B asleep since power-up";
        #5;
        RST_N = 1'b0;
        #1;
        check_channel(A, 7'd64, 1'b0, 1'b0, "at RST_N low");
        check_channel(B, 7'd64, 1'b0, 1'b0, "at RST_N low");
        plan_hold(A);
        plan_hold(B);
        step(3);
        low_phase();
        RST_N = 1'b1;
        step(20);

        // A's search leaves the sleeping channel as it was, its CAL_DONE
        // low, and B's edges while asleep start nothing, then or at wake-up.
        begin_scenario("A beside B asleep since power-up");
        set_loop(A, 14.0, 0.0, 0.0);
        set_loop(B, -9.0, 0.0, 0.0);
        raise_enable(2'b11, first);
        plan_search(A, first, first + SEEN_EDGES);
        finish(0);
        begin_scenario("A beside B asleep, B's edge during A's search");
        raise_enable(2'b01, first);
        set_loop(A, -6.0, 0.0, 0.0);
        plan_search(A, first, first + SEEN_EDGES);
        step(5);
        raise_enable(2'b10, first);
        finish(0);
        low_phase();
        PD[B] = 1'b0;
        step(20);

        // Joint searches, with the two channels apart and past both ends
        for (int sweep = -10; sweep <= 10; sweep++)
            joint(4.5 * sweep + 0.3, -4.1 * sweep - 0.2, $sformatf("joint search %0d", sweep));

        // Lone searches beside a channel that holds its code and flags (P2)
        lone(B, 44.0, 0.0, 0.0, -30.0, "B alone, ending at the top of its range");
        lone(A, -3.3, 0.4, -0.6, 20.0, "A alone, B holding code 127 and CAL_RANGE");
        lone(A, -44.0, 0.0, 0.0, 25.0, "A alone, ending at the bottom of its range");
        lone(B, 7.7, -0.9, 0.5, -20.0, "B alone, A holding code 0 and CAL_RANGE");

        // Edges a few cycles apart, the follower held, in both orders
        for (int delay = 1; delay <= 9; delay++) begin
            staggered(A, delay, 23.0 - 2.0 * delay, -15.0 + 3.0 * delay, 1'b0,
                      $sformatf("B %0d cycle%s after A", delay, delay > 1 ? "s" : ""));
            staggered(B, delay, -8.0 - 3.0 * delay, 31.0 - 1.5 * delay, 1'b0,
                      $sformatf("A %0d cycle%s after B", delay, delay > 1 ? "s" : ""));
        end

        // Both calibrated, CAL_EN_A and CAL_EN_B on consecutive falling
        // edges: B's old CAL_DONE falls while its edge is held (D1)
        scenario = "D1 sequence";
        check(CAL_DONE === 2'b11, $sformatf("CAL_DONE %b before the sequence", CAL_DONE));
        staggered(A, 1, 12.5, -4.5, 1'b1, "D1 sequence");

        // PD of one channel during a joint search
        for (int edges_before = 1; edges_before <= 7; edges_before += 2) begin
            sleep_in_joint(B, edges_before, $sformatf("PD_B %0d edges into a joint search", edges_before));
            sleep_in_joint(A, edges_before, $sformatf("PD_A %0d edges into a joint search", edges_before));
        end

        // PD of a channel held behind the other's search
        sleep_while_held(B, 30, "PD_B while its edge is held");
        sleep_while_held(A, 30, "PD_A while its edge is held");
        sleep_while_held(B, 2, "PD_B for two cycles while its edge is held");

        // A calibrated channel asleep keeps CAL_DONE through an edge of its own
        lone(B, 3.0, 0.0, 0.0, -2.0, "B calibrated before it sleeps");
        begin_scenario("B's edge while asleep, during A's search");
        low_phase();
        PD[B] = 1'b1;
        step(3);
        set_loop(A, -17.0, 0.0, 0.0);
        raise_enable(2'b01, first);
        plan_search(A, first, first + SEEN_EDGES);
        step(3);
        raise_enable(2'b10, first);
        step(3);
        low_phase();
        PD[B] = 1'b0;
        finish(20);

        // The search ends when its only channel sleeps, and the held edge
        // starts at once
        begin_scenario("PD_A with B held");
        hold_b_behind_a(19.0, -27.0);
        step(3);
        low_phase();
        PD[A] = 1'b1;
        sleep_edge = edge_number + 1;
        plan_sleep(A, sleep_edge);
        start_edge[B] = sleep_edge + 2;
        finish(4);
        low_phase();
        PD[A] = 1'b0;
        step(10);

        // Both channels of a joint search asleep: nothing is left behind
        begin_scenario("PD of both channels in a joint search");
        set_loop(A, 5.0, 0.0, 0.0);
        set_loop(B, 6.0, 0.0, 0.0);
        raise_enable(2'b11, first);
        plan_search(A, first, first + SEEN_EDGES);
        plan_search(B, first, first + SEEN_EDGES);
        step(4);
        low_phase();
        PD = 2'b11;
        plan_sleep(A, edge_number + 1);
        plan_sleep(B, edge_number + 1);
        step(10);
        low_phase();
        PD = 2'b00;
        step(10);
        lone(A, -12.0, 0.0, 0.0, 8.0, "A alone after both slept");

        // Restarts from a second edge of a running channel, the last seen
        // on the search's last decision
        restart(2'b01, IDLE,   -14.0,   0.0, 3, "second edge of A, alone");
        restart(2'b01, IDLE,    41.0,   0.0, 4, "second edge of A on its last decision");
        restart(2'b01, JOINED,  26.0, -33.0, 2, "second edge of A in a joint search");
        restart(2'b10, JOINED, -19.0,  36.0, 1, "second edge of B in a joint search");
        restart(2'b01, HELD,   -37.0,   2.0, 3, "second edge of A with B held");
        restart(2'b11, IDLE,     8.0,  -8.0, 4, "edges of A and B in one cycle during A's search");

        // A second edge of a held channel leaves it held
        begin_scenario("second edge of held B");
        hold_b_behind_a(3.5, -3.5);
        step(3);
        low_phase();
        CAL_EN[B] = 1'b0;
        step(1);
        low_phase();
        CAL_EN[B] = 1'b1;
        finish(0);

        // RST_N during a joint search, CAL_EN low at release
        begin_scenario("RST_N in a joint search, CAL_EN low at release");
        set_loop(A, 30.0, 0.0, 0.0);
        set_loop(B, -30.0, 0.0, 0.0);
        raise_enable(2'b11, first);
        plan_search(A, first, first + SEEN_EDGES);
        plan_search(B, first, first + SEEN_EDGES);
        step(6);
        reset(2'b00, first);
        step(30);

        // RST_N with B held, only CAL_EN_B high at release
        joint(2.0, -2.0, "joint search before reset");
        begin_scenario("RST_N with B held, CAL_EN_B high at release");
        hold_b_behind_a(-16.0, 24.0);
        step(5);
        reset(2'b10, first);
        set_loop(B, -39.0, 0.0, 0.0);
        plan_search(B, first, first + SEEN_EDGES);
        finish(0);

        // RST_N in A's search, both CAL_EN high at release, so a joint
        // search follows
        begin_scenario("RST_N in a search, both CAL_EN high at release");
        raise_enable(2'b01, first);
        plan_search(A, first, first + SEEN_EDGES);
        step(3);
        reset(2'b11, first);
        set_loop(A, 21.5, 0.0, 0.0);
        set_loop(B, -18.5, 0.0, 0.0);
        plan_search(A, first, first + SEEN_EDGES);
        plan_search(B, first, first + SEEN_EDGES);
        finish(0);

        $display("lone_search_edges = %0d", lone_edges);
        $display("joint_search_edges = %0d", joint_edges);
        $display("held_search_edges = %0d", held_edges);
        $display("failures = %0d", failures);
        $display("cal_sar_dual_bench complete");
        $finish(0);
    end

    // A bench that hangs ends without its completion line
    initial begin
        #(WATCHDOG_NS);
        $display("watchdog: cal_sar_dual_bench ran past %0d ns", WATCHDOG_NS);
        $finish(0);
    end

endmodule
