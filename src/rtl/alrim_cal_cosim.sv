`timescale 1ns/1ps

// one input and one output vector, because d_cosim maps ports by position
module alrim_cal_cosim (
    input  logic [5:0]  din,
    output logic [10:0] dout
);

    alrim_cal cal (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .better  (din[2]),
        .worse   (din[3]),
        .sleep   (din[4]),
        .gain_lo (din[5]),
        .b       (dout[3:0]),
        .strobe  (dout[4]),
        .track   (dout[5]),
        .fast    (dout[6]),
        .cal_en  (dout[7]),
        .done    (dout[8]),
        .asleep  (dout[9]),
        .lo      (dout[10])
    );

endmodule
