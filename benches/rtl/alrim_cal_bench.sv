`timescale 1ns/1ps

module alrim_cal_bench;

    localparam real PERIOD      = 50.0;
    localparam real THRESHOLD   = 3.0;
    localparam real DONE_LIMIT  = 4000.0;
    localparam int  DONE_CYCLES = 100;
    localparam int  AFTER_DONE  = 20;

    // rising edges after release, edge 1 being the first
    localparam int FAST_EDGES  = 8;
    localparam int TRACK_START = 13;
    localparam int SWEEP_START = 17;
    localparam int DONE_EDGE   = 65;

    logic       clk;
    logic       rst_n;
    logic       better;
    logic       worse;
    logic [3:0] b;
    logic       strobe;
    logic       track;
    logic       fast;
    logic       cal_en;
    logic       done;

    alrim_cal dut (.*);

    alrim_cal_analog #(.THRESHOLD(THRESHOLD)) analog (
        .b      (b),
        .strobe (strobe),
        .track  (track),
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

        n = released ? edge_count : 0;
        where = $sformatf("edge %0d", n);
        if (!rising)
            where = {where, " falling"};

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
        end

        check(b === want_b, $sformatf("%s, b is %0d, expected %0d", where, b, want_b));
        check_bit("fast", fast, want_fast, where);
        check_bit("cal_en", cal_en, want_cal_en, where);
        check_bit("strobe", strobe, want_strobe, where);
        check_bit("track", track, want_track, where);
        check_bit("done", done, want_done, where);
    endtask

    always @(clk) begin
        if (clk === 1'b1 && released)
            edge_count++;
        #1;
        if (checking)
            check_sequence(clk === 1'b1);
    end

    // reset and release
    // rst_n rises 1 to 24 ns after a falling edge, so edge 1 is the next rising edge.
    task automatic assert_reset();
        rst_n = 1'b0;
        released = 1'b0;
        #2;
        check(b === 4'd8 && fast === 1'b1 && cal_en === 1'b0 && strobe === 1'b0
              && track === 1'b0 && done === 1'b0,
              $sformatf("2 ns into reset, b %b fast %b cal_en %b strobe %b track %b done %b",
                        b, fast, cal_en, strobe, track, done));
    endtask

    task automatic release_reset(input real delay);
        @(negedge clk);
        #(delay);
        rst_n = 1'b1;
        edge_count = 0;
        released = 1'b1;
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

    logic [3:0] first_run_code;

    initial begin
        rst_n = 1'b0;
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

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
