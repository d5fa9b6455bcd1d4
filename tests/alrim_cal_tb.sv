`timescale 1ns/1ps

module alrim_cal_tb;

    localparam real PERIOD    = 50.0;
    localparam real THRESHOLD = 3.0e-3;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       sleep = 1'b0;
    logic       gain_lo = 1'b0;
    logic       better = 1'b0;
    logic       worse = 1'b0;
    logic [3:0] b;
    logic       strobe;
    logic       track;
    logic       fast;
    logic       cal_en;
    logic       done;
    logic       asleep;
    logic       lo;

    real        det [0:15];
    real        hold = 0.0;
    int         edge_count = -1;
    int         failures = 0;
    logic [3:0] chosen;
    logic [3:0] previous;
    logic       tracked_zero;
    logic       checking = 1'b0;

    alrim_cal dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // analog stand-ins: hold acquires det on track, the comparator latches
    // both decisions a few ns after strobe rises
    always @(posedge track) #5 hold = det[b];

    always @(posedge strobe) begin
        #3;
        better = det[b] > hold + THRESHOLD;
        worse  = hold > det[b] + THRESHOLD;
    end

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns, edge %0d: %s", $realtime, edge_count, what);
    endtask

    // sequence check at each rising edge after release
    always @(posedge clk) begin
        #1;
        if (rst_n && edge_count >= 0) begin
            edge_count++;
            check_sequence(edge_count);
        end
    end

    task automatic check_sequence(input int n);
        if (track !== (n >= 13 && n < 17))
            fail($sformatf("track is %b after a rising edge", track));
        if (cal_en !== (n < 65))
            fail($sformatf("cal_en is %b", cal_en));
        if (fast !== (n < 9))
            fail($sformatf("fast is %b", fast));
        if (done !== (n >= 65))
            fail($sformatf("done is %b", done));
        if (asleep !== 1'b0 || lo !== 1'b0)
            fail($sformatf("asleep is %b and lo is %b with sleep and gain_lo low", asleep, lo));
        if (strobe !== (n >= 17 && n < 65 && (n - 17) % 3 == 2))
            fail($sformatf("strobe is %b", strobe));
        if (n >= 1 && n < 17 && b !== 4'd0)
            fail($sformatf("b is %0d in the bias wait", b));
        if (n >= 17 && n < 65 && b !== 4'((n - 17) / 3))
            fail($sformatf("b is %0d, expected %0d", b, (n - 17) / 3));
    endtask

    always @(posedge track) begin
        if (!strobe && !(edge_count >= 12 && edge_count < 17))
            fail("track outside the strobe and the end of the bias wait");
        if (b == 4'd0 && strobe)
            tracked_zero = 1'b1;
    end

    // no unknown output once reset has been seen
    always @(b, strobe, track, fast, cal_en, done, asleep, lo) begin
        if (checking && (^{b, strobe, track, fast, cal_en, done, asleep, lo}) === 1'bx)
            fail($sformatf("unknown output b %b strobe %b track %b fast %b cal_en %b done %b asleep %b lo %b",
                           b, strobe, track, fast, cal_en, done, asleep, lo));
    end

    task automatic reset_and_run(input real release_offset);
        rst_n = 1'b0;
        edge_count = -1;
        tracked_zero = 1'b0;
        #100;
        if (b !== 4'd8 || fast !== 1'b1 || cal_en || strobe || track || done || asleep || lo)
            fail("outputs in reset");
        @(negedge clk);
        #(release_offset);
        rst_n = 1'b1;
        edge_count = 0;
        wait (done === 1'b1);
        #(PERIOD * 3);
        chosen = b;
        if (!tracked_zero)
            fail("code 0 was not tracked");
        #(PERIOD * 40);
        if (b !== chosen || !done || cal_en)
            fail("outputs moved after done");
    endtask

    task automatic expect_near(input string name, input int want, input int slack);
        int error;
        error = int'(chosen) - want;
        if (error < -slack || error > slack)
            fail($sformatf("%s chose %0d, expected %0d within %0d", name, chosen, want, slack));
        else
            $display("%s: chose %0d (first %0d, last %0d)", name, chosen, dut.first, dut.last);
    endtask

    // det symmetric about its peak
    task automatic peak_at(input int centre, input real curvature);
        for (int code = 0; code < 16; code++)
            det[code] = 0.1 - curvature * (code - centre) * (code - centre);
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #1 checking = 1'b1;

        // codes 8 and 10 lie within the threshold of the peak
        peak_at(9, 0.2e-3);
        hold = 0.0;
        reset_and_run(7.0);
        expect_near("flat peak at 9", 9, 1);

        previous = chosen;
        reset_and_run(13.0);
        expect_near("second reset, hold kept", int'(previous), 0);

        for (int code = 0; code < 16; code++)
            det[code] = 0.04 + code * 2.5e-3;
        hold = 0.0;
        reset_and_run(24.0);
        if (chosen != 4'd14 && chosen != 4'd15)
            fail($sformatf("monotonic rise chose %0d", chosen));
        else
            $display("monotonic rise: chose %0d (first %0d, last %0d)", chosen, dut.first, dut.last);

        peak_at(5, 1.0e-3);
        hold = 1.0;
        reset_and_run(40.0);
        expect_near("stale hold, peak at 5", 5, 1);

        peak_at(9, 1.0e-3);
        hold = 0.0;
        reset_and_run(1.0);
        expect_near("sharp peak at 9", 9, 0);

        if (failures == 0)
            $display("PASS");
        else
            $display("FAILED %0d checks", failures);
        $finish;
    end

endmodule
