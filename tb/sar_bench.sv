// SAR calibration testbench

`timescale 1ns / 1ps

module sar_bench;

    localparam real PERIOD_NS = 20.0;
    localparam real DONE_LIMIT_NS = 1000.0;
    localparam int SYNC_EDGES = 2;
    localparam int SEARCH_EDGES = 12;
    localparam int EDGES_AFTER_DONE = 3;
    localparam real TARGET_MV = 400.0;
    localparam real COMPARATOR_DELAY_NS = 0.5;
    localparam real BIAS_ON_NS = 400.0;
    localparam int MODEL = -1;
    localparam int HELD_LOW = 0;
    localparam int HELD_HIGH = 1;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    logic       EN = 1'b1;
    wire        CMP;
    wire  [4:0] CODE;
    wire        CAL;
    wire        DONE;

    prescaler_cal dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .EN(EN),
        .CMP(CMP),
        .CODE(CODE),
        .CAL(CAL),
        .DONE(DONE)
    );

    // Run the 50 MHz calibration clock
    always #(PERIOD_NS / 2.0) CLK = ~CLK;

    // Schedule of a search, set from the design's wait
    int wait_edges;
    int search_start;
    int done_edges;

    // Model the bias turning on after EN rises
    // The gate bus is slewed at a constant rate, so the tail currents ramp up over BIAS_ON_NS.
    // EN low turns every tail off at once, and the next rise starts the ramp from zero.
    real enable_rise_ns = -BIAS_ON_NS;

    always @(posedge EN) enable_rise_ns = $realtime;

    function automatic real bias_fraction();
        real fraction;
        if (EN !== 1'b1)
            return 0.0;
        fraction = ($realtime - enable_rise_ns) / BIAS_ON_NS;
        return fraction > 1.0 ? 1.0 : fraction;
    endfunction

    // Model the bias block's replica swing, settled with the bias on
    real  nominal_swing_mv;
    logic decision = 1'bx;
    int   comparator_mode = MODEL;

    function automatic real replica_swing_mv(input int code, input bit half_lsb);
        real steps;
        steps = code - (half_lsb ? 0.5 : 0.0);
        return nominal_swing_mv * (0.70 + 0.0226 * steps);
    endfunction

    // Place 400 mV at a fractional code by moving the replica's I x R
    task automatic set_threshold(input real code);
        nominal_swing_mv = TARGET_MV / (0.70 + 0.0226 * code);
    endtask

    // Clock the comparator only while CAL is high, as the chip does, and hold its last decision
    // A comparator edge on a bias still turning on is a failure, except within the synchroniser's
    // delay after a rise of EN, when the SAR cannot yet know of the low before it.
    always @(posedge CLK)
        if (CAL === 1'b1) begin
            if (EN === 1'b1 && bias_fraction() < 1.0
                    && $realtime - enable_rise_ns > (SYNC_EDGES + 1) * PERIOD_NS)
                fail($sformatf("comparator clocked %0.1f ns after EN rose, before the bias is on",
                               $realtime - enable_rise_ns));
            decision <= #(COMPARATOR_DELAY_NS) bias_fraction() * replica_swing_mv(CODE, 1'b1) < TARGET_MV;
        end

    assign CMP = comparator_mode == HELD_HIGH ? 1'b1 :
                 comparator_mode == HELD_LOW  ? 1'b0 : decision;

    // Sweep the model with CAL low for the code nearest 400 mV
    function automatic int nearest_code();
        real best_error, error;
        int  best;
        best = 0;
        best_error = 1.0e9;
        for (int code = 0; code < 32; code++) begin
            error = replica_swing_mv(code, 1'b0) - TARGET_MV;
            if (error < 0.0)
                error = -error;
            if (error < best_error) begin
                best_error = error;
                best = code;
            end
        end
        return best;
    endfunction

    // Count searches and failures
    int    failures = 0;
    int    group_failures = 0;
    int    group_searches = 0;
    int    searches = 0;
    real   release_ns = 0.0;
    real   longest_ns = 0.0;
    string case_name = "";

    task automatic fail(input string message);
        failures++;
        group_failures++;
        $display("FAIL %s, t = %0.1f ns: %s", case_name, $realtime, message);
    endtask

    task automatic start_group(input string title);
        group_failures = 0;
        group_searches = 0;
        $display("sar_bench: %s", title);
    endtask

    task automatic end_group();
        $display("sar_bench:   %0d searches, %0d failures", group_searches, group_failures);
    endtask

    // Check the state that reset must give
    task automatic check_idle(input string where);
        if (CODE !== 5'b10000 || CAL !== 1'b0 || DONE !== 1'b0)
            fail($sformatf("%s: CODE %b CAL %b DONE %b, expected 10000 0 0", where, CODE, CAL, DONE));
    endtask

    // Check the idle state after each of a number of edges
    task automatic stay_idle(input int edges, input string where);
        repeat (edges) begin
            @(posedge CLK);
            #1 check_idle(where);
        end
    endtask

    // Check a finished search after each of a number of edges
    task automatic stay_done(input int edges, input int expected, input string where);
        repeat (edges) begin
            @(posedge CLK);
            #1;
            if (CODE !== expected[4:0] || CAL !== 1'b0 || DONE !== 1'b1)
                fail($sformatf("%s: CODE %0d CAL %b DONE %b, expected %0d 0 1", where, CODE, CAL, DONE,
                               expected));
        end
    endtask

    // Assert reset between clock edges
    task automatic assert_reset(input real delay_ns);
        #(delay_ns) RST_N = 1'b0;
        #1 check_idle("reset asserted");
    endtask

    // Release reset 5 ns ahead of a rising edge
    task automatic release_reset();
        @(posedge CLK) #1 check_idle("clock edge in reset");
        @(negedge CLK) #5 RST_N = 1'b1;
        release_ns = $realtime;
        #1 check_idle("reset released");
    endtask

    // Change EN 5 ns ahead of a rising edge, and time the search from a rise
    task automatic set_enable(input logic level);
        @(negedge CLK) #5 EN = level;
        if (level)
            release_ns = $realtime;
    endtask

    // Follow a search edge by edge against the expected schedule
    // Edges count from the release of reset or the rise of EN. A follow that starts past edge 1
    // carries on from the previous one, unless new_search is called first.
    logic [4:0] reference;
    int         done_edge;
    real        done_ns;

    task automatic new_search();
        reference = 5'b10000;
        done_edge = 0;
        done_ns = 0.0;
    endtask

    task automatic follow(input int first_edge, input int last_edge, input int expected);
        logic seen;
        int   bit_index;
        bit   cal_expected;

        if (first_edge == 1)
            new_search();
        for (int edge_count = first_edge; edge_count <= last_edge; edge_count++) begin
            @(posedge CLK);
            seen = CMP;

            // Decide a bit on every other edge from the third of the search, then set the next one
            if (edge_count >= search_start + 3 && edge_count < done_edges
                    && (edge_count - search_start) % 2 == 1) begin
                bit_index = 4 - (edge_count - search_start - 3) / 2;
                if (seen !== 1'b1)
                    reference[bit_index] = 1'b0;
                if (bit_index > 0)
                    reference[bit_index - 1] = 1'b1;
            end

            #1;
            cal_expected = edge_count > search_start && edge_count < done_edges - 1;
            if (CODE !== reference)
                fail($sformatf("edge %0d: CODE %b, expected %b", edge_count, CODE, reference));
            if (CAL !== cal_expected)
                fail($sformatf("edge %0d: CAL %b, expected %b", edge_count, CAL, cal_expected));
            if (DONE !== (edge_count >= done_edges))
                fail($sformatf("edge %0d: DONE %b, expected %b", edge_count, DONE, edge_count >= done_edges));
            if (DONE === 1'b1 && done_edge == 0) begin
                done_edge = edge_count;
                done_ns = $realtime - 1.0 - release_ns;
            end
        end

        // Check the final code and the time to DONE of a whole search
        if (last_edge >= done_edges + EDGES_AFTER_DONE) begin
            searches++;
            group_searches++;
            if (CODE !== expected[4:0])
                fail($sformatf("final CODE %0d, expected %0d", CODE, expected));
            if (done_edge != done_edges)
                fail($sformatf("DONE on edge %0d, expected %0d", done_edge, done_edges));
            if (done_edge != 0 && done_ns > DONE_LIMIT_NS)
                fail($sformatf("DONE %0.1f ns after release, limit %0.1f ns", done_ns, DONE_LIMIT_NS));
            if (done_ns > longest_ns)
                longest_ns = done_ns;
        end
    endtask

    // Run one whole search from reset
    task automatic search(input string name, input real threshold, input int mode);
        int expected;
        case_name = name;
        comparator_mode = mode;
        set_threshold(threshold);
        expected = mode == HELD_HIGH ? 31 : mode == HELD_LOW ? 0 : nearest_code();
        assert_reset(2.0);
        release_reset();
        follow(1, done_edges + EDGES_AFTER_DONE, expected);
    endtask

    // Cut a search with reset after one of its edges, then run a whole one
    task automatic cut_search(input int cut_edge, input real delay_ns, input bit short_pulse);
        case_name = $sformatf("reset %0.0f ns after edge %0d%s", delay_ns + 1.0, cut_edge,
                              short_pulse ? ", short pulse" : "");
        comparator_mode = MODEL;
        set_threshold(21.3);
        assert_reset(2.0);
        release_reset();
        follow(1, cut_edge, 0);
        assert_reset(delay_ns);

        // Release a short pulse before the next edge
        set_threshold(6.7);
        if (short_pulse) begin
            #2 RST_N = 1'b1;
            release_ns = $realtime;
            #1 check_idle("short reset pulse");
        end else
            release_reset();
        follow(1, done_edges + EDGES_AFTER_DONE, nearest_code());
    endtask

    // Release reset with EN low, hold EN low for a number of edges, then run a search
    task automatic enable_late(input int low_edges, input real threshold);
        case_name = $sformatf("EN low for %0d edges after release, threshold %0.1f", low_edges, threshold);
        comparator_mode = MODEL;
        set_threshold(threshold);
        assert_reset(2.0);
        EN = 1'b0;
        release_reset();
        if (low_edges > 0) begin
            stay_idle(low_edges, "EN low after release");
            set_enable(1'b1);
        end else
            release_ns = $realtime - 1.0;
        EN = 1'b1;
        follow(1, done_edges + EDGES_AFTER_DONE, nearest_code());
    endtask

    // Drop EN after one edge of a search, then either follow the restart or check the code held
    // The SAR sees EN low on the third edge after the fall, and restarts unless DONE is already
    // high by then.
    task automatic cut_enable(input int cut_edge, input real delay_ns, input int low_edges);
        int expected;
        case_name = $sformatf("EN low %0.0f ns after edge %0d, high again %0d edges later", delay_ns + 1.0,
                              cut_edge, low_edges);
        comparator_mode = MODEL;
        set_threshold(21.3);
        expected = nearest_code();
        assert_reset(2.0);
        EN = 1'b1;
        release_reset();
        follow(1, cut_edge, expected);
        #(delay_ns) EN = 1'b0;

        // Finish the search that the SAR completes before it can see EN low
        if (cut_edge + SYNC_EDGES >= done_edges) begin
            if (cut_edge < done_edges + EDGES_AFTER_DONE)
                follow(cut_edge + 1, done_edges + EDGES_AFTER_DONE, expected);
            set_threshold(6.7);
            stay_done(low_edges, expected, "EN low after DONE");
            set_enable(1'b1);
            stay_done(done_edges + EDGES_AFTER_DONE, expected, "EN high again after DONE");
            return;
        end

        // Otherwise follow the old search until the SAR sees EN low, then the restart
        set_threshold(6.7);
        if (low_edges >= SYNC_EDGES) begin
            follow(cut_edge + 1, cut_edge + SYNC_EDGES, expected);
            stay_idle(low_edges - SYNC_EDGES, "EN low in the search");
            set_enable(1'b1);
            follow(1, done_edges + EDGES_AFTER_DONE, nearest_code());
        end else begin
            // Raise EN again while the SAR still runs the old search
            fork
                follow(cut_edge + 1, cut_edge + SYNC_EDGES, expected);
                begin
                    repeat (low_edges) @(posedge CLK);
                    set_enable(1'b1);
                end
            join
            new_search();
            follow(SYNC_EDGES - low_edges + 1, done_edges + EDGES_AFTER_DONE, nearest_code());
        end
    endtask

    // Pulse EN low during the wait, each time before the wait can end, then run a search
    task automatic toggle_wait(input int high_edges, input int low_edges, input int pulses);
        case_name = $sformatf("%0d EN pulses, high %0d and low %0d edges", pulses, high_edges, low_edges);
        comparator_mode = MODEL;
        set_threshold(9.6);
        assert_reset(2.0);
        EN = 1'b1;
        release_reset();
        for (int pulse = 0; pulse < pulses; pulse++) begin
            stay_idle(high_edges, "EN high in the wait");
            set_enable(1'b0);
            stay_idle(low_edges, "EN low in the wait");
            set_enable(1'b1);
        end
        follow(1, done_edges + EDGES_AFTER_DONE, nearest_code());
    endtask

    // Toggle EN after DONE with the threshold moved, and check that the code holds
    task automatic toggle_after_done(input int low_edges, input int pulses);
        int expected;
        case_name = $sformatf("%0d EN pulses of %0d edges after DONE", pulses, low_edges);
        comparator_mode = MODEL;
        set_threshold(17.4);
        expected = nearest_code();
        search(case_name, 17.4, MODEL);
        set_threshold(3.2);
        for (int pulse = 0; pulse < pulses; pulse++) begin
            set_enable(1'b0);
            stay_done(low_edges, expected, "EN low after DONE");
            set_enable(1'b1);
            stay_done(done_edges + EDGES_AFTER_DONE, expected, "EN high again after DONE");
        end
    endtask

    int late_edges[6] = '{0, 1, 2, 3, 10, 60};
    int pulse_edges[3] = '{1, 2, 5};

    initial begin
        wait_edges = dut.ENABLE_WAIT;
        search_start = SYNC_EDGES + wait_edges;
        done_edges = search_start + SEARCH_EDGES;
        $display("sar_bench: SAR against the bias block and comparator model at %0.0f MHz, %0d edges of wait",
                 1000.0 / PERIOD_NS, wait_edges);

        start_group("threshold on every code");
        for (int code = 0; code < 32; code++)
            search($sformatf("threshold on code %0d", code), code, MODEL);
        end_group();

        start_group("threshold 0.3 then 0.7 LSB above each code, and the reverse");
        for (int code = 0; code < 32; code++) begin
            search($sformatf("code %0d + 0.3, first", code), code + 0.3, MODEL);
            search($sformatf("code %0d + 0.7, second", code), code + 0.7, MODEL);
            search($sformatf("code %0d + 0.7, first", code), code + 0.7, MODEL);
            search($sformatf("code %0d + 0.3, second", code), code + 0.3, MODEL);
        end
        end_group();

        start_group("threshold beyond either end of the range");
        search("threshold below code 0", -1.0, MODEL);
        search("threshold above code 31", 33.0, MODEL);
        end_group();

        start_group("comparator held at either level");
        search("CMP held high", 12.0, HELD_HIGH);
        search("CMP held low", 12.0, HELD_LOW);
        end_group();

        start_group("reset in the middle of a search");
        for (int cut_edge = 0; cut_edge <= done_edges + 1; cut_edge++) begin
            cut_search(cut_edge, 1.0, 1'b0);
            cut_search(cut_edge, 12.0, 1'b0);
        end
        cut_search(4, 3.0, 1'b1);
        cut_search(9, 3.0, 1'b1);
        cut_search(search_start + 7, 3.0, 1'b1);
        end_group();

        start_group("EN low at the release of reset");
        foreach (late_edges[i]) begin
            enable_late(late_edges[i], 2.3);
            enable_late(late_edges[i], 14.6);
        end
        end_group();

        start_group("EN low in the middle of a search");
        for (int cut_edge = 0; cut_edge <= done_edges + 1; cut_edge++) begin
            cut_enable(cut_edge, 1.0, 5);
            cut_enable(cut_edge, 12.0, 1);
        end
        end_group();

        start_group("EN toggled in the wait");
        foreach (pulse_edges[i]) begin
            toggle_wait(1, pulse_edges[i], 3);
            toggle_wait(wait_edges / 2, pulse_edges[i], 2);
            toggle_wait(wait_edges, pulse_edges[i], 1);
        end
        end_group();

        start_group("EN toggled after DONE");
        toggle_after_done(1, 3);
        toggle_after_done(30, 2);
        end_group();

        $display("sar_bench: %0d searches, longest release or EN rise to DONE %0.1f ns", searches, longest_ns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
