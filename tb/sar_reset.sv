// SAR reset test

`timescale 1ns / 1ps

module sar_reset;

    localparam real PERIOD_NS = 20.0;
    localparam real TARGET_MV = 400.0;
    localparam real THRESHOLD_CODE = 13.4;
    localparam int EXPECTED_CODE = 13;
    localparam int SYNC_EDGES = 2;
    localparam int SEARCH_EDGES = 12;
    localparam int REPORTED = 10;

    logic       CLK = 1'bx;
    logic       RST_N = 1'bx;
    logic       EN = 1'bx;
    logic       CMP = 1'bx;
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

    int wait_edges;

    // Model the replica swing with the threshold between two codes
    real nominal_swing_mv = TARGET_MV / (0.70 + 0.0226 * THRESHOLD_CODE);

    // Leave CMP unknown while the comparator resolves and whenever CAL stops its clock,
    // so that any read of CMP outside a decision edge shows up as an unknown CODE bit
    always @(posedge CLK) begin
        CMP <= #0.1 1'bx;
        if (CAL === 1'b1)
            CMP <= #0.5 nominal_swing_mv * (0.70 + 0.0226 * (CODE - 0.5)) < TARGET_MV;
    end

    // Count unknown output bits from reset on
    bit counting = 1'b0;
    int unknown_bits = 0;
    int samples = 0;

    task automatic sample();
        logic [6:0] outputs;
        int unknown;
        outputs = {CODE, CAL, DONE};
        unknown = 0;
        for (int i = 0; i < 7; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown++;
        samples++;
        if (unknown > 0) begin
            if (unknown_bits < REPORTED)
                $display("UNKNOWN t = %0.1f ns: CODE %b CAL %b DONE %b", $realtime, CODE, CAL, DONE);
            unknown_bits += unknown;
        end
    endtask

    always #0.5 if (counting) sample();
    always @(CODE, CAL, DONE) if (counting) sample();

    // Count wrong states
    int    wrong_states = 0;
    int    releases = 0;
    string case_name = "";

    task automatic wrong(input string message);
        if (wrong_states < REPORTED)
            $display("WRONG %s, t = %0.3f ns: %s", case_name, $realtime, message);
        wrong_states++;
    endtask

    // Check the state that reset gives at once, without a clock edge
    task automatic check_idle(input string where);
        if (CODE !== 5'b10000 || CAL !== 1'b0 || DONE !== 1'b0)
            wrong($sformatf("%s: CODE %b CAL %b DONE %b, expected 10000 0 0", where, CODE, CAL, DONE));
    endtask

    // Check that a finished search holds its code for a number of edges
    task automatic check_held(input int edges, input string where);
        repeat (edges) begin
            @(posedge CLK);
            #1;
            if (CODE !== EXPECTED_CODE[4:0] || CAL !== 1'b0 || DONE !== 1'b1)
                wrong($sformatf("%s: CODE %b CAL %b DONE %b, expected %b 0 1", where, CODE, CAL, DONE,
                                EXPECTED_CODE[4:0]));
        end
    endtask

    // Check the reset state for a number of edges
    task automatic check_idle_edges(input int edges, input string where);
        repeat (edges) begin
            @(posedge CLK);
            #1 check_idle(where);
        end
    endtask

    // Follow the synchroniser, the wait and the search from a release of reset or a rise of EN
    // Zero-delay RTL has no metastability, so a release on the very edge reaches the SAR after
    // either two or three edges, depending on the order of events. Both are accepted.
    task automatic check_search(input real release_ns);
        real cal_ns;
        real latency_ns;
        int  edges;

        releases++;

        // Hold the first code until CAL rises
        cal_ns = -1.0;
        edges = 0;
        while (cal_ns < 0.0 && edges < SYNC_EDGES + wait_edges + 3) begin
            @(posedge CLK);
            edges++;
            #1;
            if (CAL === 1'b1)
                cal_ns = $realtime - 1.0;
            if (CODE !== 5'b10000 || DONE !== 1'b0)
                wrong($sformatf("edge %0d after release: CODE %b DONE %b, expected 10000 0",
                                edges, CODE, DONE));
        end
        if (cal_ns < 0.0) begin
            wrong($sformatf("CAL still %b %0d edges after release", CAL, edges));
            return;
        end

        // Check the time from release to the edge that raises CAL
        latency_ns = cal_ns - release_ns;
        if (latency_ns < (SYNC_EDGES + wait_edges) * PERIOD_NS - 0.001
                || latency_ns > (SYNC_EDGES + wait_edges + 1) * PERIOD_NS + 0.001)
            wrong($sformatf("CAL rose %0.3f ns after release, expected %0.1f to %0.1f ns", latency_ns,
                            (SYNC_EDGES + wait_edges) * PERIOD_NS, (SYNC_EDGES + wait_edges + 1) * PERIOD_NS));

        // Keep CAL high to the last decision, and raise DONE on the edge after it
        for (int search_edge = 2; search_edge <= SEARCH_EDGES + 2; search_edge++) begin
            @(posedge CLK);
            #1;
            if (CAL !== (search_edge < SEARCH_EDGES - 1) || DONE !== (search_edge >= SEARCH_EDGES))
                wrong($sformatf("search edge %0d: CAL %b DONE %b, expected %b %b", search_edge, CAL, DONE,
                                search_edge < SEARCH_EDGES - 1, search_edge >= SEARCH_EDGES));
        end
        if (CODE !== EXPECTED_CODE[4:0])
            wrong($sformatf("final CODE %0d, expected %0d", CODE, EXPECTED_CODE));
    endtask

    // Release reset at an offset from a rising edge, then assert it again at the same phase
    task automatic release_at(input real offset_ns);
        real release_ns;
        case_name = $sformatf("release %0.3f ns from an edge", offset_ns);

        @(posedge CLK);
        #(PERIOD_NS + offset_ns) RST_N = 1'b1;
        release_ns = $realtime;
        check_search(release_ns);

        @(posedge CLK);
        #(PERIOD_NS + offset_ns) RST_N = 1'b0;
        #0.5 check_idle("reset asserted");
        repeat (2) @(posedge CLK);
    endtask

    // Raise EN at an offset from a rising edge, with reset released and EN low before
    task automatic enable_at(input real offset_ns);
        real rise_ns;
        case_name = $sformatf("EN rise %0.3f ns from an edge", offset_ns);

        EN = 1'b0;
        @(negedge CLK) #5 RST_N = 1'b1;
        check_idle_edges(4, "EN low after release");
        @(posedge CLK);
        #(PERIOD_NS + offset_ns) EN = 1'b1;
        rise_ns = $realtime;
        check_search(rise_ns);

        @(posedge CLK) #3 RST_N = 1'b0;
        #0.5 check_idle("reset asserted");
    endtask

    // Drop EN at an offset after one edge of a search, then raise it again 5 ns before an edge
    // The SAR sees EN low on the third edge after the fall and starts again, unless DONE is high
    // by then. DONE rises on edge SYNC_EDGES + wait_edges + SEARCH_EDGES of the search.
    task automatic cut_enable(input int cut_edge, input real offset_ns);
        int done_edge;
        int fall_edge;
        case_name = $sformatf("EN low %0.3f ns after edge %0d", offset_ns, cut_edge);
        done_edge = SYNC_EDGES + wait_edges + SEARCH_EDGES;
        fall_edge = cut_edge + $rtoi(offset_ns / PERIOD_NS);

        EN = 1'b1;
        @(negedge CLK) #5 RST_N = 1'b1;
        repeat (cut_edge) @(posedge CLK);
        #(offset_ns) EN = 1'b0;

        if (fall_edge + SYNC_EDGES + 1 <= done_edge) begin
            repeat (SYNC_EDGES + 1) @(posedge CLK);
            #1 check_idle("EN low in the search");
            check_idle_edges(3, "EN low in the search");
            @(negedge CLK) #5 EN = 1'b1;
            check_search($realtime);
        end else begin
            repeat (done_edge - fall_edge) @(posedge CLK);
            check_held(4, "EN low at the end of the search");
        end

        @(posedge CLK) #3 RST_N = 1'b0;
        #0.5 check_idle("reset asserted");
        EN = 1'b1;
    endtask

    real offsets[$];
    real near_edge_ns[12] = '{-0.2, -0.1, -0.05, -0.02, -0.01, -0.001, 0.001, 0.01, 0.02, 0.05, 0.1, 0.2};

    initial begin
        wait_edges = dut.ENABLE_WAIT;
        $display("sar_reset: inputs unknown, then reset released at every phase of CLK, %0d edges of wait",
                 wait_edges);

        // Start with the clock, reset, EN and comparator unknown
        #5 CLK = 1'b0;
        #10 CLK = 1'bx;
        #5 CLK = 1'b1;

        // Run the clock with reset still unknown
        fork
            forever #(PERIOD_NS / 2.0) CLK = ~CLK;
        join_none
        #(2.0 * PERIOD_NS);

        // Assert reset between edges and count from then on
        #3 RST_N = 1'b0;
        $display("sar_reset: reset asserted at %0.1f ns with CLK %b CMP %b", $realtime, CLK, CMP);
        #0.1 counting = 1'b1;
        case_name = "first reset";
        #0.4 check_idle("reset asserted");
        repeat (3) @(posedge CLK);

        // Settle EN while reset is still asserted
        #3 EN = 1'b0;
        @(posedge CLK) #3 EN = 1'b1;
        #0.5 check_idle("EN set in reset");
        repeat (2) @(posedge CLK);

        // Sweep the release across the period in 0.5 ns steps, and closely around the rising edge
        for (int step = -20; step < 20; step++)
            offsets.push_back(0.5 * step);
        foreach (near_edge_ns[i])
            offsets.push_back(near_edge_ns[i]);
        foreach (offsets[i])
            release_at(offsets[i]);
        $display("sar_reset: released at %0d phases of CLK", offsets.size());

        // Cut the search with reset after each edge, then release 5 ns before an edge
        for (int cut_edge = 1; cut_edge <= SYNC_EDGES + SEARCH_EDGES; cut_edge++) begin
            case_name = $sformatf("cut after edge %0d", cut_edge);
            @(negedge CLK) #5 RST_N = 1'b1;
            repeat (cut_edge) @(posedge CLK);
            #3 RST_N = 1'b0;
            #0.5 check_idle("reset cutting the search");
            @(negedge CLK) #5 RST_N = 1'b1;
            check_search($realtime);
            @(posedge CLK) #3 RST_N = 1'b0;
        end

        // Pulse reset for 1 ns across a rising edge in the middle of a search
        case_name = "1 ns pulse across an edge";
        @(negedge CLK) #5 RST_N = 1'b1;
        repeat (SYNC_EDGES + 6) @(posedge CLK);
        #(PERIOD_NS - 0.5) RST_N = 1'b0;
        #0.5 check_idle("short reset pulse");
        #0.5 RST_N = 1'b1;
        check_search($realtime);

        // Toggle EN after DONE, which must hold the code without a new search
        case_name = "EN toggled after DONE";
        @(negedge CLK) #3 EN = 1'b0;
        check_held(5, "EN low after DONE");
        @(negedge CLK) #5 EN = 1'b1;
        check_held(SYNC_EDGES + wait_edges + SEARCH_EDGES + 2, "EN high again after DONE");
        @(posedge CLK) #0.5 EN = 1'b0;
        #(PERIOD_NS) EN = 1'b1;
        check_held(SYNC_EDGES + wait_edges + SEARCH_EDGES + 2, "EN pulsed low after DONE");
        @(posedge CLK) #3 RST_N = 1'b0;
        #0.5 check_idle("reset asserted");

        // Sweep the rise of EN across the period in the same steps as the release
        foreach (offsets[i])
            enable_at(offsets[i]);
        $display("sar_reset: EN raised at %0d phases of CLK", offsets.size());

        // Drop EN after each edge of the wait and the search, and at the phases around one edge
        for (int cut_edge = 1; cut_edge <= SYNC_EDGES + wait_edges + SEARCH_EDGES + 1; cut_edge++)
            cut_enable(cut_edge, 3.0);
        foreach (near_edge_ns[i])
            cut_enable(SYNC_EDGES + wait_edges + 5, PERIOD_NS + near_edge_ns[i]);
        foreach (near_edge_ns[i])
            cut_enable(SYNC_EDGES + wait_edges + SEARCH_EDGES - 2, PERIOD_NS + near_edge_ns[i]);

        // Pulse EN low during the wait, each pulse seen before the wait ends
        case_name = "EN pulsed in the wait";
        @(negedge CLK) #5 RST_N = 1'b1;
        for (int pulse = 1; pulse <= 4; pulse++) begin
            check_idle_edges(wait_edges, "EN high in the wait");
            @(negedge CLK) #5 EN = 1'b0;
            check_idle_edges(pulse, "EN low in the wait");
            @(negedge CLK) #5 EN = 1'b1;
        end
        check_search($realtime);

        // Count wrong states into the figure, since it is the one that the sar_reset spec bars
        $display("sar_reset: %0d releases, %0d wrong states, %0d unknown output bits in %0d samples",
                 releases, wrong_states, unknown_bits, samples);
        $display("unknown_outputs = %0d", unknown_bits + wrong_states);
        $finish;
    end

endmodule
