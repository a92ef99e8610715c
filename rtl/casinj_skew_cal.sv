`timescale 1ps/1ps

module casinj_skew_cal #(
    parameter logic [5:0] TRIM0_RESET = 6'd32,
    parameter logic [5:0] TRIM1_RESET = 6'd32,
    parameter logic [5:0] TRIM2_RESET = 6'd32,
    parameter int         COARSE_PAIRS = 32,
    parameter int         STEP_PAIRS   = 24,
    parameter int         CHECK_PAIRS  = 96,
    parameter int         BALANCE      = 8,
    parameter int         TIMEOUT      = 8192,
    parameter real        BETA         = 0.575,
    parameter real        TRIM_PS      = 1.5,
    parameter real        FINE_PS      = 3.0
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              load,
    input  logic              start,
    input  logic              abort,
    input  logic              enable,
    input  logic              release_fine,
    input  logic [1:0]        stage,
    input  logic              early,
    input  logic [1:0]        amplitude,
    input  logic [5:0]        preset0,
    input  logic [5:0]        preset1,
    input  logic [5:0]        preset2,
    output logic [5:0]        trim0,
    output logic [5:0]        trim1,
    output logic [5:0]        trim2,
    output logic [2:0]        dith0,
    output logic [2:0]        dith1,
    output logic [2:0]        dith2,
    output logic              inject,
    output logic signed [15:0] kick,
    output logic              kick_valid,
    output logic              busy,
    output logic              coarse,
    output logic              done,
    output logic              cal_fail,
    output logic [2:0]        failed,
    output logic              timed_out
);

    localparam logic [31:0] SEED       = 32'd2463534242;
    localparam int          MOST_PAIRS = 2 * CHECK_PAIRS > COARSE_PAIRS ?
                                         (2 * CHECK_PAIRS > STEP_PAIRS ? 2 * CHECK_PAIRS : STEP_PAIRS) :
                                         (COARSE_PAIRS > STEP_PAIRS ? COARSE_PAIRS : STEP_PAIRS);
    localparam int          COUNT_BITS = $clog2(MOST_PAIRS + 1);
    localparam int          SUM_BITS   = COUNT_BITS + 1;
    localparam int          DIFF_BITS  = SUM_BITS + 3;
    localparam int          TIME_BITS  = $clog2(TIMEOUT + 1);

    // fine-word change, in 1/256 of its LSB, for one trim code on a stage visited once in 64 cycles;
    // a visit is injected half the time and moves its edge by beta of the trim's shift
    localparam int KICK_GAIN = int'(2.0 * BETA * TRIM_PS / FINE_PS * 256.0);

    // phases: 16- and 8-code steps, two 4-code steps and a 2-code one, the check and its recentred
    // round; the 2-code step leaves the null 2 codes inside the check at c - 4 and c + 4, where the
    // 4-code grid alone can leave it on the check's edge
    localparam logic [2:0] CHECKING  = 3'd5;
    localparam logic [2:0] RECENTRED = 3'd6;

    // xorshift32, one step a reference cycle
    logic [31:0] random;
    logic [31:0] shuffled;

    always_comb begin
        shuffled = random ^ (random << 13);
        shuffled = shuffled ^ (shuffled >> 17);
        shuffled = shuffled ^ (shuffled << 5);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) random <= SEED;
        else random <= shuffled;
    end

    // amplitude a keeps a random bits around mid-dither 3.5 (a = 0 holds code 4)
    logic [2:0] mask;
    logic [2:0] offset;

    assign mask   = 3'((4'd1 << amplitude) - 4'd1);
    assign offset = 3'd4 - 3'((4'(mask) + 4'd1) >> 1);
    assign dith0  = offset + (random[31:29] & mask);
    assign dith1  = offset + (random[28:26] & mask);
    assign dith2  = offset + (random[25:23] & mask);

    // injection of the visit being launched by its stage's own bit, and in the check its side by a
    // second bit; bits 11:0 are not dither bits
    logic active;
    logic side;

    assign active = busy && enable;
    assign inject = active && random[stage];
    assign side   = random[8 + stage];

    // visits per stage over the last 64 cycles, for the kick of a step
    logic [5:0]      block;
    logic [2:0][6:0] visits;
    logic [2:0][6:0] rate;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            block  <= '0;
            visits <= '0;
            rate   <= {3{7'd21}};
        end else begin
            block <= block + 1'b1;
            for (int s = 0; s < 3; s++) begin
                if (block == 6'd63) begin
                    rate[s]   <= visits[s] + 7'(stage == 2'(s));
                    visits[s] <= '0;
                end else if (stage == 2'(s)) begin
                    visits[s] <= visits[s] + 1'b1;
                end
            end
        end
    end

    // balance of the last 32 decisions; the window restarts at every change of the trims
    logic balanced;
    logic window_clear;

    casinj_balance #(.BAND(BALANCE)) balance (
        .clk      (clk),
        .rst_n    (rst_n),
        .early    (early),
        .clear    (window_clear),
        .balanced (balanced)
    );

    // visits in the pipe: the one in flight, then the two before it
    logic [2:0][1:0] visit_stage;
    logic [2:0]      visit_injected;
    logic [2:0]      visit_high;
    logic [2:0]      visit_valid;
    logic            early_before;
    logic signed [1:0] vote;

    // the two decisions after a visit, early +1 and late -1, halved. In the 16- and 8-code steps the
    // trims lie far from their nulls, so an injected visit between moves the second decision by as
    // much as the tallied visit moves it. The first decision then counts for both
    assign vote = coarse && visit_injected[1] ? (early_before ? 2'sd1 : -2'sd1) :
                  $signed({1'b0, early_before}) + $signed({1'b0, early}) - 2'sd1;

    // search state; the three stages step together, so that the kicks of the others, noise to a
    // stage's tallies, shrink as its own do
    logic [2:0]                 phase;
    logic [2:0][5:0]            center;
    logic [2:0]                 bracketed;
    logic                       counting;
    logic [2:0][COUNT_BITS-1:0] injected_count;
    logic [2:0][COUNT_BITS-1:0] high_count;
    logic [2:0][COUNT_BITS-1:0] skipped_count;
    logic [2:0][SUM_BITS-1:0]   injected_sum;
    logic [2:0][SUM_BITS-1:0]   high_sum;
    logic [2:0][SUM_BITS-1:0]   skipped_sum;
    logic [TIME_BITS-1:0]       elapsed;

    logic [COUNT_BITS-1:0]      needed;
    logic [COUNT_BITS-1:0]      skipped_needed;
    logic                       checking;
    logic [2:0]                 ready;
    logic                       advance;
    logic [2:0]                 upward;
    logic [2:0][5:0]            stepped;
    logic [2:0][5:0]            preset;
    logic [2:0][5:0]            trim;
    logic [2:0][5:0]            placed;
    logic [2:0][5:0]            next_center;
    logic [2:0]                 passing;
    logic [2:0]                 found;
    logic                       last_round;
    int                         moved;
    int                         step;
    int                         below;
    int                         above;
    int                         offset_code;
    int                         beyond;

    assign preset = {preset2, preset1, preset0};

    function automatic logic [5:0] saturate(input int value);
        if (value < 0) return 6'd0;
        if (value > 63) return 6'd63;
        return 6'(value);
    endfunction

    always_comb begin
        case (phase)
            3'd0:    step = 16;
            3'd1:    step = 8;
            3'd4:    step = 2;
            default: step = 4;
        endcase
        checking   = phase >= CHECKING;
        last_round = phase == RECENTRED;
        if (phase < 3'd2) needed = COUNT_BITS'(COARSE_PAIRS);
        else if (!checking) needed = COUNT_BITS'(STEP_PAIRS);
        else needed = COUNT_BITS'(CHECK_PAIRS);
        skipped_needed = checking ? COUNT_BITS'(2 * CHECK_PAIRS) : needed;
        moved = 0;
        for (int s = 0; s < 3; s++) begin
            ready[s] = bracketed[s] || (injected_count[s] >= needed && skipped_count[s] >= skipped_needed &&
                                        (!checking || high_count[s] >= needed));
            // a tie steps by a random bit, so that it leans neither way
            upward[s]  = $signed(injected_sum[s]) > $signed(skipped_sum[s]) ||
                         (injected_sum[s] == skipped_sum[s] && random[3 + s]);
            stepped[s] = saturate(int'(center[s]) + (upward[s] ? step : -step));

            // differences at c - 4 and c + 4 against the shared skipped tally, which holds twice the
            // visits; both positive bracket the null
            below = 2 * int'($signed(injected_sum[s])) - int'($signed(skipped_sum[s]));
            above = int'($signed(skipped_sum[s])) - 2 * int'($signed(high_sum[s]));
            // opposite signs alone pass a dead pulse one time in four, so the two differences must
            // also span three eighths of the skipped visits; a check that reaches past the trim range fails
            passing[s] = below > 0 && above > 0 && below + above >= 3 * CHECK_PAIRS / 4 &&
                         center[s] >= 6'd4 && center[s] <= 6'd59;

            // nearest code to c - 4 + 8 * below / (below + above), by comparisons
            offset_code = 0;
            for (int k = 1; k <= 8; k++)
                if (16 * below >= (2 * k - 1) * (below + above)) offset_code++;
            placed[s] = saturate(int'(center[s]) - 4 + offset_code);

            // a stage that fails is checked once more, moved toward the side its differences give;
            // differences that agree put the null beyond c - 4 or c + 4, so the round is centred 4 to
            // 8 codes over by extrapolation, and a search that ended far off is still bracketed
            beyond = 0;
            for (int k = 1; k <= 4; k++)
                if (below > 0 ? 16 * -above >= (2 * k - 1) * (below + above) :
                                16 * -below >= (2 * k - 1) * (below + above)) beyond++;
            if (bracketed[s]) next_center[s] = center[s];
            else if (below > 0 && above > 0) next_center[s] = placed[s];
            else if (below > 0) next_center[s] = saturate(int'(center[s]) + 4 + beyond);
            else if (above > 0) next_center[s] = saturate(int'(center[s]) - 4 - beyond);
            else next_center[s] = center[s];

            if (busy && checking && !bracketed[s]) trim[s] = saturate(int'(center[s]) + (side ? 4 : -4));
            else trim[s] = center[s];
        end
        found = bracketed | passing;

        // the mean trim of the injected visits moves with the centre, so the loop's mean kick does
        for (int s = 0; s < 3; s++) begin
            if (!checking) moved += int'(rate[s]) * (int'(stepped[s]) - int'(center[s]));
            else if (!found[s]) moved += int'(rate[s]) * (int'(next_center[s]) - int'(center[s]));
            else if (!bracketed[s]) moved += int'(rate[s]) * (int'(placed[s]) - int'(center[s]));
        end
    end

    assign advance = active && counting && &ready;
    assign window_clear = !load && !abort && ((start && enable) || (busy && !enable) || advance);
    assign coarse  = busy && phase < 3'd2;
    assign {trim2, trim1, trim0} = trim;

    // pipe of visits; a step drops the visits still in the pipe, which saw the old trims
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            visit_stage    <= '0;
            visit_injected <= '0;
            visit_high     <= '0;
            visit_valid    <= '0;
            early_before   <= 1'b0;
        end else begin
            visit_stage    <= {visit_stage[1:0], stage};
            visit_injected <= {visit_injected[1:0], inject};
            visit_high     <= {visit_high[1:0], side};
            visit_valid    <= {visit_valid[1:0], active} & {3{active && !advance}};
            early_before   <= early;
        end
    end

    // tally, step, check; a start outside fallback tracking is ignored, so that no trim moves
    // in injection mode
    logic [1:0] tallied;
    logic       waiting;

    assign tallied = visit_stage[2];
    // the fine steps wait for the gain calibration, injecting at the 8-code step's result
    assign waiting = phase >= 3'd2 && !release_fine;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            center         <= {TRIM2_RESET, TRIM1_RESET, TRIM0_RESET};
            phase          <= '0;
            bracketed      <= '0;
            counting       <= 1'b0;
            failed         <= '0;
            injected_count <= '0;
            high_count     <= '0;
            skipped_count  <= '0;
            injected_sum   <= '0;
            high_sum       <= '0;
            skipped_sum    <= '0;
            elapsed        <= '0;
            kick           <= '0;
            kick_valid     <= 1'b0;
            busy           <= 1'b0;
            done           <= 1'b0;
            cal_fail       <= 1'b0;
            timed_out      <= 1'b0;
        end else begin
            kick_valid <= 1'b0;
            if (load) begin
                center <= preset;
                phase  <= '0;
                busy   <= 1'b0;
            end else if (abort) begin
                phase     <= '0;
                bracketed <= '0;
                busy      <= 1'b0;
            end else if (start && enable) begin
                center         <= {3{6'd32}};
                phase          <= '0;
                bracketed      <= '0;
                counting       <= 1'b0;
                failed         <= '0;
                injected_count <= '0;
                high_count     <= '0;
                skipped_count  <= '0;
                injected_sum   <= '0;
                high_sum       <= '0;
                skipped_sum    <= '0;
                elapsed        <= '0;
                busy           <= 1'b1;
                done           <= 1'b0;
                cal_fail       <= 1'b0;
                timed_out      <= 1'b0;
            end else if (busy && !enable) begin
                counting <= 1'b0;
            end else if (active) begin
                elapsed <= elapsed + 1'b1;
                // tallies start once a whole window after the last change is balanced
                if (!counting && balanced && !waiting) counting <= 1'b1;
                if (advance) begin
                    injected_count <= '0;
                    high_count     <= '0;
                    skipped_count  <= '0;
                    injected_sum   <= '0;
                    high_sum       <= '0;
                    skipped_sum    <= '0;
                    counting       <= 1'b0;
                    kick           <= 16'(-((moved * KICK_GAIN) >>> 8));
                    kick_valid     <= !(checking && (found == 3'b111 || last_round));
                    if (!checking) begin
                        center <= stepped;
                        phase  <= phase + 3'd1;
                    end else begin
                        // a stage that passes keeps its interpolated code and sits out the next round
                        for (int s = 0; s < 3; s++)
                            center[s] <= found[s] && !bracketed[s] ? placed[s] : next_center[s];
                        bracketed <= found;
                        phase     <= RECENTRED;
                        if (found == 3'b111 || last_round) begin
                            busy      <= 1'b0;
                            done      <= 1'b1;
                            failed    <= ~found;
                            cal_fail  <= found != 3'b111;
                            phase     <= '0;
                            bracketed <= '0;
                            // a failed stage keeps the centre of its last check
                            for (int s = 0; s < 3; s++)
                                if (!found[s]) center[s] <= center[s];
                        end
                    end
                end else if (elapsed == TIME_BITS'(TIMEOUT)) begin
                    // the trims stay at their search values
                    busy      <= 1'b0;
                    done      <= 1'b1;
                    cal_fail  <= 1'b1;
                    failed    <= ~ready;
                    timed_out <= 1'b1;
                    phase     <= '0;
                    bracketed <= '0;
                end else if (visit_valid[2] && counting) begin
                    if (visit_injected[2] && checking && visit_high[2]) begin
                        if (high_count[tallied] < needed) begin
                            high_count[tallied] <= high_count[tallied] + 1'b1;
                            high_sum[tallied]   <= high_sum[tallied] + SUM_BITS'(vote);
                        end
                    end else if (visit_injected[2]) begin
                        if (injected_count[tallied] < needed) begin
                            injected_count[tallied] <= injected_count[tallied] + 1'b1;
                            injected_sum[tallied]   <= injected_sum[tallied] + SUM_BITS'(vote);
                        end
                    end else if (skipped_count[tallied] < skipped_needed) begin
                        skipped_count[tallied] <= skipped_count[tallied] + 1'b1;
                        skipped_sum[tallied]   <= skipped_sum[tallied] + SUM_BITS'(vote);
                    end
                end
            end
        end
    end

endmodule
