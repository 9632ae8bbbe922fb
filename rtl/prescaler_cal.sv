// Tail current calibration SAR

`timescale 1ns / 1ps

module prescaler_cal (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       CMP,
    output logic [4:0] CODE,
    output logic       CAL,
    output logic       DONE
);

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [4:0] trial_bit;
    logic       compare;

    // Synchronise the release of reset
    // RST_N clears both flops at once but leaves them through two CLK edges, so the first flop
    // can go metastable on a release near an edge and has a whole period to settle.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            CODE      <= 5'b10000;
            trial_bit <= 5'b10000;
            compare   <= 1'b0;
            CAL       <= 1'b0;
            DONE      <= 1'b0;
        end else if (!CAL && !DONE) begin
            // start the search with the MSB already set
            CAL     <= 1'b1;
            compare <= 1'b1;
        end else if (CAL && compare) begin
            // the comparator decides on this edge
            compare <= 1'b0;
        end else if (CAL) begin
            // keep the bit while the replica swing is below 400 mV
            if (trial_bit[0]) begin
                CODE <= CMP ? CODE : CODE & ~trial_bit;
                CAL  <= 1'b0;
                DONE <= 1'b1;
            end else begin
                CODE      <= (CMP ? CODE : CODE & ~trial_bit) | (trial_bit >> 1);
                trial_bit <= trial_bit >> 1;
                compare   <= 1'b1;
            end
        end
    end

endmodule
