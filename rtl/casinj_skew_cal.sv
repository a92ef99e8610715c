`timescale 1ps/1ps

module casinj_skew_cal #(
    parameter logic [5:0] TRIM0_RESET = 6'd32,
    parameter logic [5:0] TRIM1_RESET = 6'd32,
    parameter logic [5:0] TRIM2_RESET = 6'd32,
    parameter int         STEP_PAIRS  = 32,
    parameter int         FINE_PAIRS  = 128,
    parameter int         CHECK_PAIRS = 256,
    parameter int         SETTLE      = 128,
    parameter int         TIMEOUT     = 16384
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       start,
    input  logic       enable,
    input  logic [1:0] stage,
    input  logic       early,
    input  logic [1:0] amplitude,
    input  logic [5:0] preset0,
    input  logic [5:0] preset1,
    input  logic [5:0] preset2,
    output logic [5:0] trim0,
    output logic [5:0] trim1,
    output logic [5:0] trim2,
    output logic [2:0] dith0,
    output logic [2:0] dith1,
    output logic [2:0] dith2,
    output logic       inject,
    output logic       busy,
    output logic       done,
    output logic       cal_fail,
    output logic [2:0] failed,
    output logic       timed_out
);

    localparam logic [31:0] SEED       = 32'd2463534242;
    localparam int          MOST_PAIRS = STEP_PAIRS > FINE_PAIRS ?
                                         (STEP_PAIRS > CHECK_PAIRS ? STEP_PAIRS : CHECK_PAIRS) :
                                         (FINE_PAIRS > CHECK_PAIRS ? FINE_PAIRS : CHECK_PAIRS);
    localparam int          COUNT_BITS  = $clog2(MOST_PAIRS + 1);
    localparam int          SUM_BITS    = COUNT_BITS + 1;
    localparam int          DIFF_BITS   = SUM_BITS + 1;
    localparam int          TIME_BITS   = $clog2(TIMEOUT + 1);
    localparam int          SETTLE_BITS = $clog2(SETTLE + 1);

    // phases: four search steps, then rounds of checks below and above the centre
    localparam logic [2:0] CHECKING   = 3'd4;
    localparam int         ROUNDS     = 3;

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

    // injection of the visit being launched, by its stage's own bit; bits 2:0 are not dither bits
    logic active;

    assign active = busy && enable;
    assign inject = active && random[stage];

    // visits in the pipe: the one in flight, then the two before it
    logic [2:0][1:0] visit_stage;
    logic [2:0]      visit_injected;
    logic [2:0]      visit_valid;
    logic            early_before;
    logic signed [1:0] vote;

    // the two decisions after a visit, early +1 and late -1, halved
    assign vote = $signed({1'b0, early_before}) + $signed({1'b0, early}) - 2'sd1;

    // search state; the three stages step together, so that while one stage takes its fine
    // steps the kicks of the others, noise to its tallies, have shrunk as much as its own
    logic [2:0]                 phase;
    logic                       high;
    logic [1:0]                 round;
    logic [2:0][5:0]            center;
    logic [2:0][DIFF_BITS-1:0]  below_diff;
    // after a step, a start or a resume the loop's integral takes up the new mean kick of the
    // injections before pairs count
    logic [SETTLE_BITS-1:0]     settle_left;
    logic [2:0][COUNT_BITS-1:0] injected_count;
    logic [2:0][COUNT_BITS-1:0] skipped_count;
    logic [2:0][SUM_BITS-1:0]   injected_sum;
    logic [2:0][SUM_BITS-1:0]   skipped_sum;
    logic [TIME_BITS-1:0]       elapsed;

    logic [COUNT_BITS-1:0]      needed;
    logic [2:0]                 ready;
    logic                       advance;
    logic [2:0]                 rises;
    logic [2:0]                 upward;
    logic [2:0][5:0]            stepped;
    logic [2:0][5:0]            preset;
    logic [2:0][5:0]            trim;
    logic [2:0][5:0]            placed;
    logic [2:0]                 failing;
    logic                       last_round;
    logic [2:0]                 bracketed;
    logic [2:0]                 found;
    int                         step;
    int                         below;
    int                         above;
    int                         offset_code;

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
            default: step = 4;
        endcase
        if (phase < CHECKING) needed = COUNT_BITS'(STEP_PAIRS);
        else if (round == 2'd0) needed = COUNT_BITS'(FINE_PAIRS);
        else needed = COUNT_BITS'(CHECK_PAIRS);
        last_round = round == 2'(ROUNDS - 1);
        for (int s = 0; s < 3; s++) begin
            ready[s]   = bracketed[s] || (injected_count[s] >= needed && skipped_count[s] >= needed);
            rises[s]   = $signed(injected_sum[s]) > $signed(skipped_sum[s]);
            // a tie steps by a random bit, so that it leans neither way
            upward[s]  = rises[s] || (injected_sum[s] == skipped_sum[s] && random[3 + s]);
            stepped[s] = saturate(int'(center[s]) + (upward[s] ? step : -step));

            // differences below and above the centre, then the null between them
            below = int'($signed(below_diff[s]));
            above = int'($signed(skipped_sum[s])) - int'($signed(injected_sum[s]));
            // opposite signs alone pass a dead pulse one time in four, so the two differences must
            // also span 3/8 of the pairs, about two thirds of what a live stage gives; a check off
            // the trim range counts as railed
            failing[s] = below <= 0 || above <= 0 || below + above < CHECK_PAIRS * 3 / 8 ||
                         center[s] < 6'd2 || center[s] > 6'd61;

            // the null is placed by interpolating the two check differences, and the next round
            // is centred there; the nearest code to centre - 2 + 4 * below / (below + above)
            // comes from comparisons
            offset_code = 0;
            if (7 * below >= above) offset_code++;
            if (5 * below >= 3 * above) offset_code++;
            if (3 * below >= 5 * above) offset_code++;
            if (below >= 7 * above) offset_code++;
            placed[s] = saturate(int'(center[s]) - 2 + offset_code);

            if (busy && phase == CHECKING && bracketed[s]) trim[s] = center[s];
            else if (busy && phase == CHECKING && !high) trim[s] = saturate(int'(center[s]) - 2);
            else if (busy && phase == CHECKING) trim[s] = saturate(int'(center[s]) + 2);
            else trim[s] = center[s];
        end

        // a stage whose null a judged round brackets keeps its result and sits out later rounds
        found = bracketed | (round != 2'd0 ? ~failing : 3'b000);
    end

    assign advance = active && &ready;
    assign {trim2, trim1, trim0} = trim;

    // pipe of visits; a step drops the visits still in the pipe, which saw the old trims
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            visit_stage    <= '0;
            visit_injected <= '0;
            visit_valid    <= '0;
            early_before   <= 1'b0;
        end else begin
            visit_stage    <= {visit_stage[1:0], stage};
            visit_injected <= {visit_injected[1:0], inject};
            visit_valid    <= {visit_valid[1:0], active} & {3{active && !advance}};
            early_before   <= early;
        end
    end

    // tally, step, check; a start outside fallback tracking is ignored, so that no trim moves
    // in injection mode
    logic [1:0] tallied;

    assign tallied = visit_stage[2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            center         <= {TRIM2_RESET, TRIM1_RESET, TRIM0_RESET};
            phase          <= '0;
            high           <= 1'b0;
            round          <= '0;
            bracketed      <= '0;
            below_diff     <= '0;
            settle_left    <= '0;
            failed         <= '0;
            injected_count <= '0;
            skipped_count  <= '0;
            injected_sum   <= '0;
            skipped_sum    <= '0;
            elapsed        <= '0;
            busy           <= 1'b0;
            done           <= 1'b0;
            cal_fail       <= 1'b0;
            timed_out      <= 1'b0;
        end else if (load) begin
            center <= preset;
            phase  <= '0;
            high   <= 1'b0;
            round  <= '0;
            busy   <= 1'b0;
        end else if (start && enable) begin
            center         <= {3{6'd32}};
            phase          <= '0;
            high           <= 1'b0;
            round          <= '0;
            bracketed      <= '0;
            below_diff     <= '0;
            settle_left    <= SETTLE_BITS'(SETTLE);
            failed         <= '0;
            injected_count <= '0;
            skipped_count  <= '0;
            injected_sum   <= '0;
            skipped_sum    <= '0;
            elapsed        <= '0;
            busy           <= 1'b1;
            done           <= 1'b0;
            cal_fail       <= 1'b0;
            timed_out      <= 1'b0;
        end else if (busy && !enable) begin
            settle_left <= SETTLE_BITS'(SETTLE);
        end else if (active) begin
            elapsed <= elapsed + 1'b1;
            if (settle_left != '0) settle_left <= settle_left - 1'b1;
            if (advance) begin
                injected_count <= '0;
                skipped_count  <= '0;
                injected_sum   <= '0;
                skipped_sum    <= '0;
                settle_left    <= SETTLE_BITS'(SETTLE);
                if (phase < CHECKING) begin
                    center <= stepped;
                    phase  <= phase + 3'd1;
                end else if (!high) begin
                    high <= 1'b1;
                    for (int s = 0; s < 3; s++)
                        below_diff[s] <= DIFF_BITS'(int'($signed(injected_sum[s])) - int'($signed(skipped_sum[s])));
                end else begin
                    high      <= 1'b0;
                    round     <= round + 2'd1;
                    bracketed <= found;
                    for (int s = 0; s < 3; s++)
                        if (!bracketed[s] && (found[s] || !last_round)) center[s] <= placed[s];
                    if (found == 3'b111 || last_round) begin
                        busy      <= 1'b0;
                        done      <= 1'b1;
                        failed    <= ~found;
                        cal_fail  <= found != 3'b111;
                        round     <= '0;
                        phase     <= '0;
                        bracketed <= '0;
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
                high      <= 1'b0;
                round     <= '0;
            end else if (visit_valid[2] && settle_left == '0) begin
                if (visit_injected[2] && injected_count[tallied] < needed) begin
                    injected_count[tallied] <= injected_count[tallied] + 1'b1;
                    injected_sum[tallied]   <= injected_sum[tallied] + SUM_BITS'(vote);
                end
                if (!visit_injected[2] && skipped_count[tallied] < needed) begin
                    skipped_count[tallied] <= skipped_count[tallied] + 1'b1;
                    skipped_sum[tallied]   <= skipped_sum[tallied] + SUM_BITS'(vote);
                end
            end
        end
    end

endmodule
