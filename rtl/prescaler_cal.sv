// Tail current calibration SAR

`timescale 1ns / 1ps

module prescaler_cal #(
    parameter int ENABLE_WAIT = 20
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       CMP,
    output logic [4:0] CODE,
    output logic       CAL,
    output logic       DONE
);

    localparam int WAIT_BITS = ENABLE_WAIT > 1 ? $clog2(ENABLE_WAIT + 1) : 1;
    localparam logic [WAIT_BITS-1:0] WAIT_LAST = WAIT_BITS'(ENABLE_WAIT);

    logic [1:0]           reset_sync;
    logic                 reset_n;
    logic [1:0]           enable_sync;
    logic                 enable;
    logic [WAIT_BITS-1:0] wait_count;
    logic [4:0]           trial_bit;
    logic                 compare;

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

    // Synchronise EN
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            enable_sync <= 2'b00;
        else
            enable_sync <= {enable_sync[0], EN};
    end

    assign enable = enable_sync[1];

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            CODE       <= 5'b10000;
            trial_bit  <= 5'b10000;
            wait_count <= '0;
            compare    <= 1'b0;
            CAL        <= 1'b0;
            DONE       <= 1'b0;
        end else if (DONE) begin
            // hold the code whatever EN does
        end else if (!enable) begin
            // start again from the reset state
            CODE       <= 5'b10000;
            trial_bit  <= 5'b10000;
            wait_count <= '0;
            compare    <= 1'b0;
            CAL        <= 1'b0;
        end else if (wait_count != WAIT_LAST) begin
            // let the bias turn on
            wait_count <= wait_count + 1'b1;
        end else if (!CAL && trial_bit == 5'b00000) begin
            // Raise DONE one edge after the last decision, when the synchronised EN shows that EN
            // was still high at the last comparator edge. A later EN fall cannot touch the code.
            DONE <= 1'b1;
        end else if (!CAL) begin
            // start the search with the MSB already set
            CAL     <= 1'b1;
            compare <= 1'b1;
        end else if (compare) begin
            // the comparator decides on this edge
            compare <= 1'b0;
        end else begin
            // keep the bit while the replica swing is below 400 mV
            if (trial_bit[0]) begin
                CODE <= CMP ? CODE : CODE & ~trial_bit;
                CAL  <= 1'b0;
            end else begin
                CODE    <= (CMP ? CODE : CODE & ~trial_bit) | (trial_bit >> 1);
                compare <= 1'b1;
            end
            trial_bit <= trial_bit >> 1;
        end
    end

endmodule
