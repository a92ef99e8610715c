`timescale 1ps/1ps

module casinj_dtc_cal #(
    parameter logic [15:0] GAIN_RESET    = 16'h8000,
    parameter logic [15:0] GAIN_MIN      = 16'h1000,
    parameter logic [15:0] GAIN_MAX      = 16'hff80,
    parameter int          LARGE_SHIFT   = 1,
    parameter int          SMALL_SHIFT   = 3,
    parameter int          FOLLOW_SHIFT  = 6,
    parameter int          LARGE_UPDATES = 64,
    parameter int          LAST_UPDATES  = 32,
    parameter int          SPREAD        = 16,
    parameter int          ADAPT_UPDATES = 256,
    parameter int          BALANCE       = 12,
    parameter int          MEAN_VISITS   = 128,
    parameter int          CHECK_UPDATES = 64,
    parameter int          SETTLE        = 16,
    parameter int          DELTA_SHIFT   = 4,
    parameter int          MARGIN_SHIFT  = 2,
    parameter int          TIMEOUT       = 8192
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic [15:0] preset,
    input  logic        start,
    input  logic        abort,
    input  logic        enable,
    input  logic        follow,
    input  logic        hold,
    input  logic [1:0]  stage,
    input  logic [9:0]  residue,
    input  logic        early,
    output logic [15:0] gain,
    output logic        busy,
    output logic        done,
    output logic        converged,
    output logic        railed,
    output logic        timed_out,
    output logic        recorded
);

    localparam int MOST_UPDATES = ADAPT_UPDATES > CHECK_UPDATES ? ADAPT_UPDATES : CHECK_UPDATES;
    localparam int COUNT_BITS   = $clog2(MOST_UPDATES + 1);
    localparam int SUM_BITS     = COUNT_BITS + 11;
    localparam int SPREAD_BITS  = $clog2(SPREAD + 1);
    localparam int SETTLE_BITS  = $clog2(SETTLE + 1);
    localparam int TIME_BITS    = $clog2(TIMEOUT + 1);
    localparam int MEAN_BITS    = $clog2(MEAN_VISITS + 1);

    localparam logic [1:0] ADAPT      = 2'd0;
    localparam logic [1:0] CHECK_LOW  = 2'd1;
    localparam logic [1:0] CHECK_HIGH = 2'd2;

    // spread: edges since (1 - r) was last well above 1/2 and well below it; r = 0 launches code 0
    // whatever g is, so it counts as neither and is never an update
    logic                   high;
    logic                   low;
    logic [SPREAD_BITS-1:0] since_high;
    logic [SPREAD_BITS-1:0] since_low;
    logic [SPREAD_BITS-1:0] distance_high;
    logic [SPREAD_BITS-1:0] distance_low;

    assign high          = residue != 10'd0 && residue <= 10'd384;
    assign low           = residue >= 10'd640;
    assign distance_high = high ? '0 : (since_high == SPREAD_BITS'(SPREAD) ? since_high : since_high + 1'b1);
    assign distance_low  = low ? '0 : (since_low == SPREAD_BITS'(SPREAD) ? since_low : since_low + 1'b1);

    // the edge in flight: its residue and stage, whether the residue had spread, and whether it counts
    logic [9:0] flight_residue;
    logic [1:0] flight_stage;
    logic       flight_spread;
    logic       flight_active;
    logic       flight_follow;
    logic       following;

    assign following = follow;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            since_high     <= SPREAD_BITS'(SPREAD);
            since_low      <= SPREAD_BITS'(SPREAD);
            flight_residue <= 10'd0;
            flight_stage   <= 2'd0;
            flight_spread  <= 1'b0;
            flight_active  <= 1'b0;
            flight_follow  <= 1'b0;
        end else begin
            since_high     <= distance_high;
            since_low      <= distance_low;
            flight_residue <= residue;
            flight_stage   <= stage;
            flight_spread  <= distance_high < SPREAD_BITS'(SPREAD) && distance_low < SPREAD_BITS'(SPREAD);
            flight_active  <= busy && enable;
            flight_follow  <= following;
        end
    end

    // balance of the last 32 decisions; the window restarts at every change of the loop
    logic balanced;
    logic window_clear;
    logic follow_before;

    assign window_clear = following != follow_before ||
                          (!load && !abort && ((start && enable) || (busy && !enable)));

    casinj_balance #(.BAND(BALANCE)) balance (
        .clk      (clk),
        .rst_n    (rst_n),
        .early    (early),
        .clear    (window_clear),
        .balanced (balanced)
    );

    // direction of g from this decision: early with (1 - r) above 1/2 means the code ran long; a
    // residue of 1/2 carries no weight and is skipped
    logic signed [10:0] weight;
    logic signed [10:0] direction;
    logic               active;
    logic               informative;
    logic               spread_edge;

    assign weight      = 11'sd512 - $signed({1'b0, flight_residue});
    assign direction   = early ? -weight : weight;
    assign active      = busy && enable;
    assign spread_edge = flight_spread && flight_residue != 10'd0 && flight_residue != 10'd512 && balanced;
    assign informative = active && flight_active && spread_edge;

    // adaptation and the two checks either side of its result
    logic [1:0]                  phase;
    logic [15:0]                 center;
    logic [15:0]                 delta;
    logic [16:0]                 below;
    logic [16:0]                 above;
    logic signed [17:0]          moved;
    logic                        clipped;
    logic [15:0]                 adapted;
    logic [COUNT_BITS-1:0]       updates;
    logic [SETTLE_BITS-1:0]      settle_left;
    logic signed [SUM_BITS-1:0]  sum;
    logic [SUM_BITS-1:0]         magnitude;
    logic signed [SUM_BITS-1:0]  sum_next;
    logic [SUM_BITS-1:0]         magnitude_next;
    logic [COUNT_BITS-1:0]       needed;
    logic                        finished;
    logic                        agrees;
    logic                        low_agreed;
    logic [TIME_BITS-1:0]        elapsed;

    // injection mode: each stage's mean decision at turn-on, then the small step on the decision less it
    logic [2:0][MEAN_BITS-1:0]   mean_count;
    logic [2:0][MEAN_BITS:0]     mean_sum;
    logic [2:0]                  mean_full;
    logic [2:0]                  full_after;
    logic [MEAN_BITS+2:0]        recording;
    logic signed [MEAN_BITS+2:0] error;
    logic signed [21:0]          tracked_step;
    logic signed [17:0]          tracked;
    logic [15:0]                 tracked_gain;

    assign delta = center >> DELTA_SHIFT;
    assign below = {1'b0, center} - {1'b0, delta};
    assign above = {1'b0, center} + {1'b0, delta};
    assign moved = $signed({2'b00, center}) +
                   18'(direction >>> (updates < COUNT_BITS'(LARGE_UPDATES) ? LARGE_SHIFT : SMALL_SHIFT));

    always_comb begin
        for (int s = 0; s < 3; s++) mean_full[s] = mean_count[s] == MEAN_BITS'(MEAN_VISITS);
        full_after = mean_full | (mean_count[flight_stage] == MEAN_BITS'(MEAN_VISITS - 1) ? 3'b001 << flight_stage : 3'b000);

        // the mean is in units of 1/MEAN_VISITS of a decision
        error        = (early ? (MEAN_BITS+3)'(MEAN_VISITS) : -(MEAN_BITS+3)'(MEAN_VISITS)) -
                       (MEAN_BITS+3)'($signed(mean_sum[flight_stage]));
        tracked_step = -(22'(error) * 22'(weight)) / 22'(MEAN_VISITS);
        tracked      = $signed({2'b00, center}) + 18'(tracked_step >>> FOLLOW_SHIFT);
        if (tracked < $signed({2'b00, GAIN_MIN})) tracked_gain = GAIN_MIN;
        else if (tracked > $signed({2'b00, GAIN_MAX})) tracked_gain = GAIN_MAX;
        else tracked_gain = 16'(tracked);

        clipped = 1'b0;
        adapted = 16'(moved);
        if (moved < $signed({2'b00, GAIN_MIN})) begin
            adapted = GAIN_MIN;
            clipped = 1'b1;
        end
        if (moved > $signed({2'b00, GAIN_MAX})) begin
            adapted = GAIN_MAX;
            clipped = 1'b1;
        end

        case (phase)
            CHECK_LOW:  gain = below < {1'b0, GAIN_MIN} ? GAIN_MIN : 16'(below);
            CHECK_HIGH: gain = above > {1'b0, GAIN_MAX} ? GAIN_MAX : 16'(above);
            default:    gain = center;
        endcase
        if (!busy) gain = center;

        needed         = phase == ADAPT ? COUNT_BITS'(ADAPT_UPDATES) : COUNT_BITS'(CHECK_UPDATES);
        finished       = updates == needed - 1'b1;
        sum_next       = sum + SUM_BITS'(direction);
        magnitude_next = magnitude + SUM_BITS'(direction < 0 ? -direction : direction);
        // at g - delta the decisions must ask for more gain and at g + delta for less, each by a
        // margin; a detector that cannot see the gain passes both only by chance
        agrees = (phase == CHECK_LOW ? sum_next : -sum_next) > $signed(magnitude_next >> MARGIN_SHIFT);
    end

    // injection-mode following, from the means recorded after the last turn-on
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            follow_before <= 1'b0;
            mean_count    <= '0;
            mean_sum      <= '0;
            recording     <= '0;
            recorded      <= 1'b0;
        end else begin
            follow_before <= following;
            if (load || abort || (start && enable) || !following) begin
                mean_count <= '0;
                mean_sum   <= '0;
                recording  <= '0;
                recorded   <= 1'b0;
            end else if (flight_follow && spread_edge && !recorded) begin
                // a stage seldom seen at this word is left out of the following
                recording <= recording + 1'b1;
                if (!mean_full[flight_stage]) begin
                    mean_count[flight_stage] <= mean_count[flight_stage] + 1'b1;
                    mean_sum[flight_stage]   <= mean_sum[flight_stage] + (early ? 1'b1 : -1'b1);
                end
                if (&full_after || recording == (MEAN_BITS+3)'(4 * MEAN_VISITS - 1)) recorded <= 1'b1;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            center      <= GAIN_RESET;
            phase       <= ADAPT;
            updates     <= '0;
            settle_left <= '0;
            sum         <= '0;
            magnitude   <= '0;
            low_agreed  <= 1'b0;
            elapsed     <= '0;
            busy        <= 1'b0;
            done        <= 1'b0;
            converged   <= 1'b0;
            railed      <= 1'b0;
            timed_out   <= 1'b0;
        end else begin
            if (load) begin
                center <= preset;
                phase  <= ADAPT;
                busy   <= 1'b0;
            end else if (abort) begin
                phase <= ADAPT;
                busy  <= 1'b0;
            end else if (start && enable) begin
                phase       <= ADAPT;
                updates     <= '0;
                settle_left <= '0;
                sum         <= '0;
                magnitude   <= '0;
                low_agreed  <= 1'b0;
                elapsed     <= '0;
                busy        <= 1'b1;
                done        <= 1'b0;
                converged   <= 1'b0;
                railed      <= 1'b0;
                timed_out   <= 1'b0;
            end else if (busy && !enable) begin
                settle_left <= SETTLE_BITS'(SETTLE);
            end else if (active) begin
                elapsed <= elapsed + 1'b1;
                if (elapsed == TIME_BITS'(TIMEOUT)) begin
                    // g stays at the adapted value
                    phase     <= ADAPT;
                    busy      <= 1'b0;
                    done      <= 1'b1;
                    timed_out <= 1'b1;
                end else if (settle_left != '0) begin
                    settle_left <= settle_left - 1'b1;
                end else if (informative && phase == ADAPT) begin
                    // a clipped step ends the calibration at the rail; while the coarse skew steps
                    // run beside, the last updates and the checks wait, since those steps' kicks
                    // lean on the gain and the checks' offset gain would spoil their tallies
                    center  <= adapted;
                    updates <= hold && updates >= COUNT_BITS'(ADAPT_UPDATES - LAST_UPDATES) ? updates : updates + 1'b1;
                    if (clipped) begin
                        busy   <= 1'b0;
                        done   <= 1'b1;
                        railed <= 1'b1;
                    end else if (finished && !hold) begin
                        updates     <= '0;
                        phase       <= CHECK_LOW;
                        settle_left <= SETTLE_BITS'(SETTLE);
                    end
                end else if (informative) begin
                    updates   <= updates + 1'b1;
                    sum       <= sum_next;
                    magnitude <= magnitude_next;
                    if (finished) begin
                        updates     <= '0;
                        sum         <= '0;
                        magnitude   <= '0;
                        settle_left <= SETTLE_BITS'(SETTLE);
                        if (phase == CHECK_LOW) begin
                            low_agreed <= agrees;
                            phase      <= CHECK_HIGH;
                        end else begin
                            phase     <= ADAPT;
                            busy      <= 1'b0;
                            done      <= 1'b1;
                            converged <= low_agreed && agrees;
                        end
                    end
                end
            end else if (following && recorded && flight_follow && spread_edge && mean_full[flight_stage]) begin
                center <= tracked_gain;
            end
        end
    end

endmodule
