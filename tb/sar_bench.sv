// SAR calibration testbench

`timescale 1ns / 1ps

module sar_bench;

    localparam real PERIOD_NS = 20.0;
    localparam real DONE_LIMIT_NS = 1000.0;
    localparam int SYNC_EDGES = 2;
    localparam int SEARCH_EDGES = 11;
    localparam int DONE_EDGES = SYNC_EDGES + SEARCH_EDGES;
    localparam int EDGES_AFTER_DONE = 3;
    localparam real TARGET_MV = 400.0;
    localparam real COMPARATOR_DELAY_NS = 0.5;
    localparam int MODEL = -1;
    localparam int HELD_LOW = 0;
    localparam int HELD_HIGH = 1;

    logic       CLK = 1'b0;
    logic       RST_N = 1'b1;
    wire        CMP;
    wire  [4:0] CODE;
    wire        CAL;
    wire        DONE;

    prescaler_cal dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .CMP(CMP),
        .CODE(CODE),
        .CAL(CAL),
        .DONE(DONE)
    );

    // Run the 50 MHz calibration clock
    always #(PERIOD_NS / 2.0) CLK = ~CLK;

    // Model the bias block's replica swing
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
    always @(posedge CLK)
        if (CAL === 1'b1)
            decision <= #(COMPARATOR_DELAY_NS) replica_swing_mv(CODE, 1'b1) < TARGET_MV;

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

    // Follow a search edge by edge against the expected schedule
    task automatic follow(input int last_edge, input int expected);
        logic [4:0] reference;
        logic       seen;
        int         bit_index;
        int         done_edge;
        real        done_ns;

        reference = 5'b10000;
        done_edge = 0;
        done_ns = 0.0;
        for (int edge_count = 1; edge_count <= last_edge; edge_count++) begin
            @(posedge CLK);
            seen = CMP;

            // Decide a bit on every other edge from the third of the search, then set the next one
            if (edge_count >= SYNC_EDGES + 3 && edge_count <= DONE_EDGES
                    && (edge_count - SYNC_EDGES) % 2 == 1) begin
                bit_index = 4 - (edge_count - SYNC_EDGES - 3) / 2;
                if (seen !== 1'b1)
                    reference[bit_index] = 1'b0;
                if (bit_index > 0)
                    reference[bit_index - 1] = 1'b1;
            end

            #1;
            if (CODE !== reference)
                fail($sformatf("edge %0d: CODE %b, expected %b", edge_count, CODE, reference));
            if (CAL !== (edge_count > SYNC_EDGES && edge_count < DONE_EDGES))
                fail($sformatf("edge %0d: CAL %b, expected %b", edge_count, CAL,
                               edge_count > SYNC_EDGES && edge_count < DONE_EDGES));
            if (DONE !== (edge_count >= DONE_EDGES))
                fail($sformatf("edge %0d: DONE %b, expected %b", edge_count, DONE, edge_count >= DONE_EDGES));
            if (DONE === 1'b1 && done_edge == 0) begin
                done_edge = edge_count;
                done_ns = $realtime - 1.0 - release_ns;
            end
        end

        // Check the final code and the time to DONE of a whole search
        if (last_edge >= DONE_EDGES + EDGES_AFTER_DONE) begin
            searches++;
            group_searches++;
            if (CODE !== expected[4:0])
                fail($sformatf("final CODE %0d, expected %0d", CODE, expected));
            if (done_edge != DONE_EDGES)
                fail($sformatf("DONE on edge %0d, expected %0d", done_edge, DONE_EDGES));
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
        follow(DONE_EDGES + EDGES_AFTER_DONE, expected);
    endtask

    // Cut a search with reset after one of its edges, then run a whole one
    task automatic cut_search(input int cut_edge, input real delay_ns, input bit short_pulse);
        case_name = $sformatf("reset %0.0f ns after edge %0d%s", delay_ns + 1.0, cut_edge,
                              short_pulse ? ", short pulse" : "");
        comparator_mode = MODEL;
        set_threshold(21.3);
        assert_reset(2.0);
        release_reset();
        follow(cut_edge, 0);
        assert_reset(delay_ns);

        // Release a short pulse before the next edge
        set_threshold(6.7);
        if (short_pulse) begin
            #2 RST_N = 1'b1;
            release_ns = $realtime;
            #1 check_idle("short reset pulse");
        end else
            release_reset();
        follow(DONE_EDGES + EDGES_AFTER_DONE, nearest_code());
    endtask

    initial begin
        $display("sar_bench: SAR against the bias block and comparator model at %0.0f MHz",
                 1000.0 / PERIOD_NS);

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
        for (int cut_edge = 0; cut_edge <= DONE_EDGES + 1; cut_edge++) begin
            cut_search(cut_edge, 1.0, 1'b0);
            cut_search(cut_edge, 12.0, 1'b0);
        end
        cut_search(4, 3.0, 1'b1);
        cut_search(9, 3.0, 1'b1);
        end_group();

        $display("sar_bench: %0d searches, longest reset release to DONE %0.1f ns", searches, longest_ns);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
