`timescale 1ps/1ps

module casinj_dtc_cal #(
    parameter logic [15:0] GAIN_RESET    = 16'h8000,
    parameter logic [15:0] GAIN_MIN      = 16'h1000,
    parameter logic [15:0] GAIN_MAX      = 16'hff80,
    parameter int          STEP_SHIFT    = 2,
    parameter int          SPREAD        = 16,
    parameter int          ADAPT_UPDATES = 384,
    parameter int          CHECK_UPDATES = 128,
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
    input  logic        enable,
    input  logic [9:0]  residue,
    input  logic        early,
    output logic [15:0] gain,
    output logic        busy,
    output logic        done,
    output logic        converged,
    output logic        railed,
    output logic        timed_out
);

    localparam int MOST_UPDATES = ADAPT_UPDATES > CHECK_UPDATES ? ADAPT_UPDATES : CHECK_UPDATES;
    localparam int COUNT_BITS   = $clog2(MOST_UPDATES + 1);
    localparam int SUM_BITS     = COUNT_BITS + 11;
    localparam int SPREAD_BITS  = $clog2(SPREAD + 1);
    localparam int SETTLE_BITS  = $clog2(SETTLE + 1);
    localparam int TIME_BITS    = $clog2(TIMEOUT + 1);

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

    // the edge in flight: its residue, whether the residue had spread, and whether it counts
    logic [9:0] flight_residue;
    logic       flight_spread;
    logic       flight_active;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            since_high     <= SPREAD_BITS'(SPREAD);
            since_low      <= SPREAD_BITS'(SPREAD);
            flight_residue <= 10'd0;
            flight_spread  <= 1'b0;
            flight_active  <= 1'b0;
        end else begin
            since_high     <= distance_high;
            since_low      <= distance_low;
            flight_residue <= residue;
            flight_spread  <= distance_high < SPREAD_BITS'(SPREAD) && distance_low < SPREAD_BITS'(SPREAD);
            flight_active  <= busy && enable;
        end
    end

    // direction of g from this decision: early with (1 - r) above 1/2 means the code ran long
    logic signed [10:0] weight;
    logic signed [10:0] direction;
    logic               active;
    logic               informative;

    assign weight      = 11'sd512 - $signed({1'b0, flight_residue});
    assign direction   = early ? -weight : weight;
    assign active      = busy && enable;
    assign informative = active && flight_active && flight_spread && flight_residue != 10'd0;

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

    assign delta = center >> DELTA_SHIFT;
    assign below = {1'b0, center} - {1'b0, delta};
    assign above = {1'b0, center} + {1'b0, delta};
    assign moved = $signed({2'b00, center}) + 18'(direction >>> STEP_SHIFT);

    always_comb begin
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
        end else if (load) begin
            center <= preset;
            phase  <= ADAPT;
            busy   <= 1'b0;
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
                // a clipped step ends the calibration at the rail
                center  <= adapted;
                updates <= updates + 1'b1;
                if (clipped) begin
                    busy   <= 1'b0;
                    done   <= 1'b1;
                    railed <= 1'b1;
                end else if (finished) begin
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
        end
    end

endmodule
