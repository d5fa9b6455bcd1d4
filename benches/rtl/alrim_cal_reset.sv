`timescale 1ns/1ps

module alrim_cal_reset;

    localparam real PERIOD      = 50.0;
    localparam int  DONE_CYCLES = 100;

    // inputs stay unknown until driven, the comparators' until their first strobe
    logic       clk;
    logic       rst_n;
    logic       sleep;
    logic       gain_lo;
    logic       better;
    logic       worse;
    logic [3:0] b;
    logic       strobe;
    logic       track;
    logic       fast;
    logic       cal_en;
    logic       done;
    logic       asleep;
    logic       lo;

    alrim_cal dut (.*);

    alrim_cal_analog analog (
        .b      (b),
        .strobe (strobe),
        .track  (track),
        .asleep (asleep),
        .better (better),
        .worse  (worse)
    );

    bit reset_applied = 1'b0;
    int sampled_edges = 0;
    int unknown_outputs = 0;

    // every output bit just after every clock edge
    always @(clk) begin
        #1;
        if (reset_applied) begin
            sampled_edges++;
            foreach (b[bit_index])
                unknown_outputs += $isunknown(b[bit_index]);
            unknown_outputs += $isunknown(strobe) + $isunknown(track) + $isunknown(fast)
                             + $isunknown(cal_en) + $isunknown(done) + $isunknown(asleep)
                             + $isunknown(lo);
        end
    end

    task automatic run_to_done();
        int cycles;
        cycles = 0;
        while (done !== 1'b1 && cycles < DONE_CYCLES) begin
            @(posedge clk);
            cycles++;
            #1;
        end
        // without done the count would cover no full calibration
        if (done !== 1'b1)
            $fatal(1, "done did not rise within %0d cycles of release", DONE_CYCLES);
        repeat (10) @(posedge clk);
    endtask

    initial begin
        for (int code = 0; code < 16; code++)
            analog.det_mv[code] = 300.0 - 0.5 * (code - 7) * (code - 7);

        // reset first, with the clock still unknown, asleep and in low gain
        #20;
        rst_n = 1'b0;
        sleep = 1'b1;
        gain_lo = 1'b1;
        reset_applied = 1'b1;
        #30;
        clk = 1'b0;
        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none

        repeat (3) @(negedge clk);
        #10;
        rst_n = 1'b1;
        run_to_done();

        // wake, sleep again, and the second reset while asleep
        @(negedge clk);
        #10;
        sleep = 1'b0;
        repeat (15) @(posedge clk);
        #10;
        sleep = 1'b1;
        repeat (5) @(posedge clk);
        @(negedge clk);
        #10;
        rst_n = 1'b0;
        #100;
        @(negedge clk);
        #10;
        rst_n = 1'b1;
        run_to_done();

        $display("sampled_edges = %0d", sampled_edges);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
