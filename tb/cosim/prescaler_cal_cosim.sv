// SAR wrapper for d_cosim

`timescale 1ns / 1ps

// d_cosim takes the first node of a vector as its MSB
module prescaler_cal_cosim (
    input  logic [3:0] IN,
    output logic [6:0] OUT
);

    prescaler_cal sar (
        .CLK  (IN[3]),
        .RST_N(IN[2]),
        .EN   (IN[1]),
        .CMP  (IN[0]),
        .CODE (OUT[6:2]),
        .CAL  (OUT[1]),
        .DONE (OUT[0])
    );

endmodule
