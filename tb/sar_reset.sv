// SAR reset test

`timescale 1ns / 1ps

module sar_reset;

    localparam real PERIOD_NS = 20.0;
    localparam real TARGET_MV = 400.0;
    localparam real THRESHOLD_CODE = 13.4;
    localparam int SEARCH_EDGES = 16;
    localparam int REPORTED = 10;

    logic       CLK = 1'bx;
    logic       RST_N = 1'bx;
    logic       CMP = 1'bx;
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
    int unknown_outputs = 0;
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
            if (unknown_outputs < REPORTED)
                $display("UNKNOWN t = %0.1f ns: CODE %b CAL %b DONE %b", $realtime, CODE, CAL, DONE);
            unknown_outputs += unknown;
        end
    endtask

    always #0.5 if (counting) sample();
    always @(CODE, CAL, DONE) if (counting) sample();

    initial begin
        $display("sar_reset: inputs unknown, then reset and a whole search");

        // Start with the clock, reset and comparator unknown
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
        repeat (3) @(posedge CLK);

        // Release reset and run the search past DONE
        @(negedge CLK) #5 RST_N = 1'b1;
        $display("sar_reset: reset released at %0.1f ns", $realtime);
        repeat (SEARCH_EDGES) @(posedge CLK);
        #(PERIOD_NS / 2.0);
        $display("sar_reset: CODE %0d CAL %b DONE %b at %0.1f ns", CODE, CAL, DONE, $realtime);
        if (DONE !== 1'b1)
            $display("sar_reset: the search did not finish");

        // Start a second search with a short pulse and cut it with reset
        repeat (2) @(posedge CLK);
        @(negedge CLK) #5 RST_N = 1'b0;
        #5 RST_N = 1'b1;
        repeat (7) @(posedge CLK);
        #3 RST_N = 1'b0;
        $display("sar_reset: second search cut at %0.1f ns", $realtime);
        @(negedge CLK) #5 RST_N = 1'b1;
        repeat (SEARCH_EDGES) @(posedge CLK);
        #(PERIOD_NS / 2.0);
        $display("sar_reset: CODE %0d CAL %b DONE %b after the second search", CODE, CAL, DONE);

        $display("sar_reset: %0d samples of 7 output bits", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
