`timescale 1ns/1ps

module alrim_cal_analog #(
    parameter real THRESHOLD      = 3.0,
    parameter real DETECTOR_DELAY = 20.0,
    parameter real DECISION_DELAY = 2.0
) (
    input  logic [3:0] b,
    input  logic       strobe,
    input  logic       track,
    input  logic       asleep,
    output logic       better,
    output logic       worse
);

    // set by the bench for each case, in mV
    real det_mv [0:15];
    real offset_better;
    real offset_worse;

    real det;
    real hold;

    // det settles well inside the two cycles before a strobe
    always @(b)
        det <= #(DETECTOR_DELAY) det_mv[b];

    always @(track or det)
        if (track === 1'b1)
            hold = det;

    // both comparators latch at the rising strobe and keep their decision
    // until the next one, so better and worse stay unknown until then
    always @(posedge strobe) begin
        #(DECISION_DELAY);
        better = asleep !== 1'b1 && det - hold > THRESHOLD + offset_better;
        worse  = asleep !== 1'b1 && hold - det > THRESHOLD + offset_worse;
    end

    // asleep, the amplifier and the comparators are dead
    always @(posedge asleep) begin
        better = 1'b0;
        worse  = 1'b0;
    end

endmodule
