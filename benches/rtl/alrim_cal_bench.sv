`timescale 1ns/1ps

module alrim_cal_bench;

    localparam real PERIOD      = 50.0;
    localparam real THRESHOLD   = 3.0;
    localparam real DONE_LIMIT  = 4000.0;
    localparam int  DONE_CYCLES = 100;
    localparam int  AFTER_DONE  = 20;

    // rising edges from a change of sleep or gain_lo to asleep or lo
    localparam int MODE_EDGES = 3;

    // rising edges after release, edge 1 being the first
    localparam int FAST_EDGES  = 8;
    localparam int TRACK_START = 13;
    localparam int SWEEP_START = 17;
    localparam int DONE_EDGE   = 65;
    localparam int WAKE_FAST   = 8;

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

    alrim_cal_analog #(.THRESHOLD(THRESHOLD)) analog (
        .b      (b),
        .strobe (strobe),
        .track  (track),
        .asleep (asleep),
        .better (better),
        .worse  (worse)
    );

    initial clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    string      case_name;
    int         checks = 0;
    int         failures = 0;
    bit         checking = 1'b0;
    bit         released = 1'b0;
    int         edge_count = 0;
    realtime    release_time;
    realtime    done_time;

    // edges since sleep or gain_lo last moved, and whether sleep was high since release
    int         sleep_edges = 0;
    int         gain_lo_edges = 0;
    bit         slept = 1'b0;
    int         strobe_rises = 0;
    int         track_rises = 0;

    int         reference_first;
    int         reference_last;
    int         reference_code;
    bit         reference_tracked [0:15];

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL %s: %s (at %0.1f ns)", case_name, what, $realtime);
        end
    endtask

    task automatic check_bit(input string name, input logic value, input logic expected,
                             input string where);
        check(value === expected,
              $sformatf("%s, %s is %b, expected %b", where, name, value, expected));
    endtask

    // reference from the sequence as the datasheet words it
    // Code 0 is tracked whatever hold held before, and the midpoint rounds down.
    task automatic compute_reference();
        real held;
        real rise;
        held = analog.det_mv[0];
        reference_first = 0;
        reference_last = 0;
        for (int code = 0; code < 16; code++)
            reference_tracked[code] = (code == 0);
        for (int code = 1; code < 16; code++) begin
            rise = analog.det_mv[code] - held;
            if (rise > THRESHOLD + analog.offset_better) begin
                held = analog.det_mv[code];
                reference_first = code;
                reference_tracked[code] = 1'b1;
            end
            if (!(-rise > THRESHOLD + analog.offset_worse))
                reference_last = code;
        end
        reference_code = (reference_first + reference_last) / 2;
    endtask

    // det shapes in mV
    task automatic fill_parabola(input real centre, input real curvature);
        for (int code = 0; code < 16; code++)
            analog.det_mv[code] = 300.0 - curvature * (code - centre) * (code - centre);
    endtask

    task automatic fill_vee(input real centre, input real top, input real slope);
        for (int code = 0; code < 16; code++)
            analog.det_mv[code] = top - slope * (code > centre ? code - centre : centre - code);
    endtask

    task automatic fill_line(input real start, input real step);
        for (int code = 0; code < 16; code++)
            analog.det_mv[code] = start + step * code;
    endtask

    task automatic set_offsets(input real better_offset, input real worse_offset);
        analog.offset_better = better_offset;
        analog.offset_worse = worse_offset;
        compute_reference();
        $display("case %s: reference code %0d (first %0d, last %0d)",
                 case_name, reference_code, reference_first, reference_last);
    endtask

    // expected outputs at every clock edge
    task automatic check_sequence(input bit rising);
        int         n;
        string      where;
        logic [3:0] want_b;
        logic       want_fast;
        logic       want_cal_en;
        logic       want_strobe;
        logic       want_track;
        logic       want_done;
        bit         fast_known;

        n = released ? edge_count : 0;
        where = $sformatf("edge %0d", n);
        if (!rising)
            where = {where, " falling"};

        fast_known = 1'b1;
        if (n == 0) begin
            want_b = 4'd8;
            want_fast = 1'b1;
            want_cal_en = 1'b0;
            want_strobe = 1'b0;
            want_track = 1'b0;
            want_done = 1'b0;
        end else begin
            want_fast = n <= FAST_EDGES;
            want_cal_en = n < DONE_EDGE;
            want_done = n >= DONE_EDGE;
            want_strobe = n >= SWEEP_START && n < DONE_EDGE && (n - SWEEP_START) % 3 == 2;
            if (n < SWEEP_START)
                want_b = 4'd0;
            else if (n < DONE_EDGE)
                want_b = 4'((n - SWEEP_START) / 3);
            else
                want_b = 4'(reference_code);
            want_track = (n >= TRACK_START && n < SWEEP_START)
                      || (want_strobe && !rising && reference_tracked[(n - SWEEP_START) / 3]);

            // awake after a sleep, the cases check fast themselves
            if (n >= DONE_EDGE && slept && asleep !== 1'b1)
                fast_known = 1'b0;
        end

        // asleep and lo low until done, then the mode inputs once through the synchronizers
        if (n < DONE_EDGE) begin
            check_bit("asleep", asleep, 1'b0, where);
            check_bit("lo", lo, 1'b0, where);
        end else if (n > DONE_EDGE) begin
            if (sleep_edges >= MODE_EDGES)
                check_bit("asleep", asleep, sleep, where);
            if (gain_lo_edges >= MODE_EDGES)
                check_bit("lo", lo, gain_lo, where);
        end

        check(b === want_b, $sformatf("%s, b is %0d, expected %0d", where, b, want_b));
        if (fast_known)
            check_bit("fast", fast, want_fast, where);
        check_bit("cal_en", cal_en, want_cal_en, where);
        check_bit("strobe", strobe, want_strobe, where);
        check_bit("track", track, want_track, where);
        check_bit("done", done, want_done, where);
    endtask

    always @(clk) begin
        if (clk === 1'b1 && released)
            edge_count++;
        if (clk === 1'b1) begin
            sleep_edges++;
            gain_lo_edges++;
        end
        #1;
        if (checking)
            check_sequence(clk === 1'b1);
    end

    always @(posedge strobe) strobe_rises++;
    always @(posedge track) track_rises++;

    // reset and release
    // rst_n rises 1 to 24 ns after a falling edge, so edge 1 is the next rising edge.
    task automatic assert_reset();
        rst_n = 1'b0;
        released = 1'b0;
        #2;
        check(b === 4'd8 && fast === 1'b1 && cal_en === 1'b0 && strobe === 1'b0
              && track === 1'b0 && done === 1'b0 && asleep === 1'b0 && lo === 1'b0,
              $sformatf("2 ns into reset, b %b fast %b cal_en %b strobe %b track %b done %b asleep %b lo %b",
                        b, fast, cal_en, strobe, track, done, asleep, lo));
    endtask

    task automatic release_reset(input real delay);
        @(negedge clk);
        #(delay);
        rst_n = 1'b1;
        edge_count = 0;
        released = 1'b1;
        slept = sleep;
        release_time = $realtime;
    endtask

    task automatic finish_calibration();
        int cycles;
        cycles = 0;
        while (done !== 1'b1 && cycles < DONE_CYCLES) begin
            @(posedge clk);
            cycles++;
            #1;
        end
        done_time = $realtime - 1.0;
        check(done === 1'b1, $sformatf("done did not rise within %0d cycles", DONE_CYCLES));
        check(done_time - release_time <= DONE_LIMIT,
              $sformatf("done rose %0.1f ns after release", done_time - release_time));

        repeat (AFTER_DONE) @(posedge clk);
        #1;
        check(b === 4'(reference_code), $sformatf("chose %0d, reference %0d", b, reference_code));
        check(dut.first === 4'(reference_first),
              $sformatf("first is %0d, reference %0d", dut.first, reference_first));
        check(dut.last === 4'(reference_last),
              $sformatf("last is %0d, reference %0d", dut.last, reference_last));
        $display("case %s: chose %0d (first %0d, last %0d), done %0.1f ns after release",
                 case_name, b, dut.first, dut.last, done_time - release_time);
    endtask

    // The reset falls clear of the sampling just after each edge, and before the
    // next case's reference replaces the one that the last edges are checked against.
    task automatic begin_case(input string name);
        @(negedge clk);
        #10;
        case_name = name;
        assert_reset();
    endtask

    task automatic calibrate(input real release_delay);
        #100;
        release_reset(release_delay);
        finish_calibration();
    endtask

    // mode inputs, moved between clock edges
    task automatic drive_sleep(input logic level);
        @(negedge clk);
        #10;
        sleep = level;
        sleep_edges = 0;
        if (level)
            slept = 1'b1;
    endtask

    task automatic drive_gain_lo(input logic level, input real delay);
        @(negedge clk);
        #(delay);
        gain_lo = level;
        gain_lo_edges = 0;
    endtask

    task automatic check_calibrated(input logic want_asleep, input string where);
        check(b === 4'(reference_code) && done === 1'b1 && cal_en === 1'b0 && strobe === 1'b0
              && track === 1'b0 && asleep === want_asleep,
              $sformatf("%s, b %0d done %b cal_en %b strobe %b track %b asleep %b",
                        where, b, done, cal_en, strobe, track, asleep));
        if (want_asleep)
            check(fast === 1'b0 && better === 1'b0 && worse === 1'b0,
                  $sformatf("%s, fast %b better %b worse %b", where, fast, better, worse));
    endtask

    // asleep must fall and fast rise on the same edge, then fast holds for the bias wait
    task automatic wake();
        int edges;
        int fast_edges;
        int strobes;
        int tracks;
        strobes = strobe_rises;
        tracks = track_rises;
        drive_sleep(1'b0);
        edges = 0;
        do begin
            @(posedge clk);
            #1;
            edges++;
        end while (asleep === 1'b1 && edges < 2 * MODE_EDGES);
        check(asleep === 1'b0 && edges == MODE_EDGES,
              $sformatf("asleep is %b %0d edges after sleep fell", asleep, edges));
        check(fast === 1'b1, "fast did not rise with the wake");
        fast_edges = 0;
        while (fast === 1'b1 && fast_edges < 2 * WAKE_FAST) begin
            fast_edges++;
            @(posedge clk);
            #1;
        end
        check(fast_edges == WAKE_FAST,
              $sformatf("fast was high for %0d edges after the wake, expected %0d", fast_edges, WAKE_FAST));
        repeat (AFTER_DONE) @(posedge clk);
        #1;
        check(strobe_rises == strobes && track_rises == tracks,
              $sformatf("%0d strobes and %0d tracks after the wake",
                        strobe_rises - strobes, track_rises - tracks));
        check_calibrated(1'b0, "after the wake");
        check(fast === 1'b0, "fast still high after the wake");
    endtask

    task automatic wait_asleep(input logic fast_before);
        int edges;
        edges = 0;
        do begin
            @(posedge clk);
            #1;
            edges++;
            if (asleep !== 1'b1)
                check_bit("fast", fast, fast_before, $sformatf("%0d edges after sleep rose", edges));
        end while (asleep !== 1'b1 && edges < 2 * MODE_EDGES);
        check(asleep === 1'b1 && fast === 1'b0 && edges == MODE_EDGES,
              $sformatf("asleep %b fast %b %0d edges after sleep rose", asleep, fast, edges));
    endtask

    logic [3:0] first_run_code;

    initial begin
        rst_n = 1'b0;
        sleep = 1'b0;
        gain_lo = 1'b0;
        case_name = "power-up";
        #1 checking = 1'b1;

        // Every difference of det in a case stays at least 0.1 mV from threshold plus
        // either offset, so that no decision sits exactly on a trip point.

        // codes 8 and 10 lie within the threshold of the peak
        begin_case("flat symmetric peak");
        fill_parabola(9.0, 0.2);
        set_offsets(0.5, -0.7);
        calibrate(7.0);
        check(b >= 4'd8 && b <= 4'd10, $sformatf("chose %0d, more than one code from the peak at 9", b));

        begin_case("sharp peak");
        fill_vee(6.0, 300.0, 9.0);
        set_offsets(-1.1, 0.9);
        calibrate(13.0);

        begin_case("peak at code 0");
        fill_parabola(0.0, 0.6);
        set_offsets(0.7, 0.3);
        calibrate(1.0);

        begin_case("peak at code 15");
        fill_parabola(15.0, 0.6);
        set_offsets(-0.5, 1.1);
        calibrate(24.0);

        begin_case("monotonic rise");
        fill_line(220.0, 5.0);
        set_offsets(1.3, -0.9);
        calibrate(5.0);

        begin_case("monotonic fall");
        fill_line(300.0, -5.0);
        set_offsets(-1.3, -1.1);
        calibrate(17.0);

        // 1 mV a code up to code 10, then down
        begin_case("steps smaller than the threshold");
        fill_vee(10.0, 260.0, 1.0);
        set_offsets(0.5, -0.5);
        calibrate(9.0);

        // the reset falls in the half of code 5's strobe where track can be high
        begin_case("reset during the sweep");
        fill_parabola(11.0, 0.5);
        set_offsets(-0.9, 1.3);
        #100;
        release_reset(12.0);
        repeat (SWEEP_START + 2 + 3 * 5) @(posedge clk);
        @(negedge clk);
        #5;
        check(strobe === 1'b1 && track === 1'b1, "the sweep was not in a tracked strobe at the reset");
        assert_reset();
        calibrate(3.0);

        // hold keeps the peak's det through the second reset
        begin_case("reset after done");
        fill_parabola(10.0, 1.0);
        set_offsets(0.5, -0.7);
        calibrate(20.0);
        first_run_code = b;
        @(negedge clk);
        #10;
        assert_reset();
        calibrate(11.0);
        check(b === first_run_code,
              $sformatf("second calibration chose %0d, the first %0d", b, first_run_code));

        // A dead amplifier decides neither better nor worse, so a sweep run asleep
        // would end on code 7 with first 0 and last 15. No case below has its
        // reference there.
        begin_case("power-up asleep");
        fill_vee(4.0, 300.0, 6.0);
        set_offsets(0.3, -0.5);
        drive_sleep(1'b1);
        calibrate(6.0);
        check_calibrated(1'b1, "asleep after done");

        begin_case("reset while asleep");
        fill_parabola(12.0, 0.7);
        set_offsets(-0.7, 0.9);
        drive_sleep(1'b1);
        calibrate(15.0);
        first_run_code = b;
        check_calibrated(1'b1, "asleep after the first calibration");
        @(negedge clk);
        #10;
        assert_reset();
        calibrate(4.0);
        check(b === first_run_code,
              $sformatf("calibration after the reset chose %0d, the first %0d", b, first_run_code));
        check_calibrated(1'b1, "asleep after the second calibration");

        begin_case("sleep during the sweep");
        fill_parabola(10.5, 0.3);
        set_offsets(0.9, -0.3);
        drive_sleep(1'b0);
        #100;
        release_reset(8.0);
        repeat (SWEEP_START + 3 * 6) @(posedge clk);
        drive_sleep(1'b1);
        finish_calibration();
        check_calibrated(1'b1, "asleep after done");

        // the same block, still calibrated
        case_name = "wake after done";
        wake();

        case_name = "sleep during the wake";
        drive_sleep(1'b1);
        wait_asleep(1'b0);
        drive_sleep(1'b0);
        repeat (MODE_EDGES) @(posedge clk);
        #1;
        check(asleep === 1'b0 && fast === 1'b1, $sformatf("no wake, asleep %b fast %b", asleep, fast));
        repeat (2) @(posedge clk);
        drive_sleep(1'b1);
        wait_asleep(1'b1);
        check_calibrated(1'b1, "asleep again");
        wake();

        // gain_lo high through reset and calibration, then moved after done
        begin_case("low gain");
        fill_parabola(5.0, 0.8);
        set_offsets(-0.3, 0.5);
        drive_sleep(1'b0);
        drive_gain_lo(1'b1, 5.0);
        calibrate(21.0);
        check(lo === 1'b1, "lo low after done with gain_lo high");
        drive_gain_lo(1'b0, 17.0);
        repeat (2 * MODE_EDGES) @(posedge clk);
        drive_gain_lo(1'b1, 3.0);
        drive_sleep(1'b1);
        wait_asleep(1'b0);
        check(lo === 1'b1, "lo low while asleep with gain_lo high");
        drive_gain_lo(1'b0, 11.0);
        repeat (2 * MODE_EDGES) @(posedge clk);
        drive_gain_lo(1'b1, 22.0);
        wake();
        check(lo === 1'b1, "lo low after the wake with gain_lo high");
        @(negedge clk);
        #10;
        assert_reset();
        calibrate(19.0);
        check(lo === 1'b1, "lo low after the second calibration with gain_lo high");
        drive_gain_lo(1'b0, 9.0);
        repeat (2 * MODE_EDGES) @(posedge clk);
        #1;
        check(lo === 1'b0, "lo high with gain_lo low");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
