module alrim_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sleep,
    input  logic       gain_lo,
    input  logic       better,
    input  logic       worse,
    output logic [3:0] b,
    output logic       strobe,
    output logic       track,
    output logic       fast,
    output logic       cal_en,
    output logic       done,
    output logic       asleep,
    output logic       lo
);

    localparam logic [1:0] WAIT     = 2'd0;
    localparam logic [1:0] SWEEP    = 2'd1;
    localparam logic [1:0] FINISHED = 2'd2;

    localparam logic [3:0] RESET_CODE = 4'd8;

    logic [1:0] state;
    logic [3:0] count;
    logic       pretrack;
    logic [3:0] first;
    logic [3:0] last;
    logic       track_armed;
    logic [4:0] sum;
    logic       store_first;
    logic       store_last;
    logic [1:0] sleep_sync;
    logic [1:0] gain_lo_sync;

    assign sum = {1'b0, first} + {1'b0, last};

    // mode inputs from the microcontroller
    // Both are asynchronous to clk and pass two flip-flops. lo follows only
    // after done, so the sweep always sees the normal gain.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sleep_sync   <= 2'b00;
            gain_lo_sync <= 2'b00;
            lo           <= 1'b0;
        end else begin
            sleep_sync   <= {sleep_sync[0], sleep};
            gain_lo_sync <= {gain_lo_sync[0], gain_lo};
            lo           <= done && gain_lo_sync[1];
        end
    end

    // main sequence
    // Only cal_en moves on the first edge after rst_n rises, so a release too
    // close to that edge costs one cycle and needs no synchronizer.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state    <= WAIT;
            count    <= 4'd0;
            b        <= RESET_CODE;
            fast     <= 1'b1;
            cal_en   <= 1'b0;
            strobe   <= 1'b0;
            done     <= 1'b0;
            asleep   <= 1'b0;
            pretrack <= 1'b0;
        end else begin
            case (state)
                // bias wait
                // Code 0 goes on with cal_en, so the bank's largest step and the core
                // bias settle during the wait, and hold tracks det for the last four
                // cycles, so that code 0 is judged from a hold that already sits on it.
                WAIT: begin
                    cal_en <= 1'b1;
                    b      <= 4'd0;
                    if (cal_en)
                        count <= count + 4'd1;
                    if (count == 4'd7)
                        fast <= 1'b0;
                    if (count == 4'd11)
                        pretrack <= 1'b1;
                    if (count == 4'd15) begin
                        state    <= SWEEP;
                        count    <= 4'd0;
                        pretrack <= 1'b0;
                    end
                end

                SWEEP: begin
                    strobe <= (count == 4'd1);
                    if (count == 4'd2) begin
                        count <= 4'd0;
                        if (b == 4'd15) begin
                            state  <= FINISHED;
                            b      <= sum[4:1];
                            cal_en <= 1'b0;
                            done   <= 1'b1;
                        end else begin
                            b <= b + 4'd1;
                        end
                    end else begin
                        count <= count + 4'd1;
                    end
                end

                // sleep and wake
                // A wake repeats the bias wait but not the sweep, because the code
                // is kept on vddd through sleep.
                default: begin
                    if (sleep_sync[1]) begin
                        asleep <= 1'b1;
                        fast   <= 1'b0;
                    end else if (asleep) begin
                        asleep <= 1'b0;
                        fast   <= 1'b1;
                        count  <= 4'd0;
                    end else if (fast) begin
                        count <= count + 4'd1;
                        if (count == 4'd7)
                            fast <= 1'b0;
                    end
                end
            endcase
        end
    end

    // decisions at the falling edge inside the strobe
    // Code 0 is always stored, so that a hold left high by an earlier run
    // cannot block the sweep. A better code also counts as not worse.
    assign store_first = strobe && (better || b == 4'd0);
    assign store_last  = strobe && (better || !worse || b == 4'd0);

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            first       <= 4'd0;
            last        <= 4'd0;
            track_armed <= 1'b0;
        end else begin
            track_armed <= store_first;
            if (store_first)
                first <= b;
            if (store_last)
                last <= b;
        end
    end

    // track falls with the strobe, at the edge that moves b on. Its two
    // inputs change at opposite clock edges, so the gate cannot glitch.
    assign track = (strobe && track_armed) || pretrack;

endmodule
