`timescale 1ns/1ps

// bench-only twin of alrim_cal_cosim with a forced sweep after done
module alrim_cal_sweep (
    input  logic [5:0]  din,
    output logic [10:0] dout
);

    logic       clk;
    logic       rst_n;
    logic [3:0] b;
    logic       strobe;
    logic       track;
    logic       fast;
    logic       cal_en;
    logic       done;
    logic       asleep;
    logic       lo;

    logic [2:0] report;
    logic       sweeping;
    logic       finished;
    logic [2:0] phase;
    logic [3:0] code;
    logic [3:0] shown;

    assign clk   = din[0];
    assign rst_n = din[1];

    alrim_cal cal (
        .clk     (clk),
        .rst_n   (rst_n),
        .sleep   (din[4]),
        .gain_lo (din[5]),
        .better  (din[2]),
        .worse   (din[3]),
        .b       (b),
        .strobe  (strobe),
        .track   (track),
        .fast    (fast),
        .cal_en  (cal_en),
        .done    (done),
        .asleep  (asleep),
        .lo      (lo)
    );

    // report and forced sweep after done
    // The calibration bench reads each step in a fixed window. Counted in
    // rising clock edges, edge 1 being the first after rst_n rises:
    //   done, chosen code on b        edge 65
    //   first on b                    edges 67 to 69
    //   last on b                     edges 69 to 71
    //   forced code 0                 edges 71 to 77
    //   forced code k (1 to 15)       edges 74 + 3k to 77 + 3k
    //   chosen code back, cal_en low  edge 122
    // cal_en stays high from done to the end of the sweep. Code 0 holds twice as long
    // as the others, because it follows the largest step of the bank; every other code
    // holds the 150 ns that it lasts in the calibration itself. At 20 MHz, forced code k
    // holds from (73 + 3k) * 50 ns after edge 1, code 0 from 70 * 50 ns.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            report     <= 3'd0;
            sweeping   <= 1'b0;
            finished   <= 1'b0;
            phase      <= 3'd0;
            code       <= 4'd0;
        end else if (done && !finished) begin
            if (!sweeping) begin
                report <= report + 3'd1;
                if (report == 3'd5) begin
                    sweeping <= 1'b1;
                    phase    <= 3'd0;
                    code     <= 4'd0;
                end
            end else if (phase == 3'd2 && code != 4'd0 || phase == 3'd5) begin
                phase <= 3'd0;
                if (code == 4'd15) begin
                    sweeping <= 1'b0;
                    finished <= 1'b1;
                end else begin
                    code <= code + 4'd1;
                end
            end else begin
                phase <= phase + 3'd1;
            end
        end
    end

    always_comb begin
        if (sweeping)
            shown = code;
        else if (finished || !done)
            shown = b;
        else if (report == 3'd2 || report == 3'd3)
            shown = cal.first;
        else if (report == 3'd4 || report == 3'd5)
            shown = cal.last;
        else
            shown = b;
    end

    // the same outputs as alrim_cal_cosim
    assign dout = {lo,
                   asleep,
                   done,
                   cal_en || (done && !finished),
                   fast,
                   track,
                   strobe,
                   shown};

endmodule
