`timescale 1ps/1ps

module casinj_lock #(
    parameter int WINDOW        = 64,
    parameter int BALANCE_LIMIT = 32,
    parameter int LOCK_WINDOWS  = 2,
    parameter int LOSS_WINDOWS  = 2
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              enable,
    input  logic [5:0]        snap,
    input  logic [5:0]        expected,
    input  logic              early,
    output logic              locked,
    output logic              lost,
    output logic              frequency_ok,
    output logic              phase_ok,
    output logic signed [7:0] frequency_error,
    output logic signed [7:0] balance
);

    localparam int POSITION_BITS = $clog2(WINDOW);
    localparam int SUM_BITS      = $clog2(WINDOW) + 7;
    localparam int BALANCE_BITS  = $clog2(WINDOW) + 2;
    localparam int RUN_BITS      = $clog2((LOCK_WINDOWS > LOSS_WINDOWS ? LOCK_WINDOWS : LOSS_WINDOWS) + 1);

    function automatic logic signed [7:0] clip(input logic signed [SUM_BITS-1:0] value);
        if (value > 127) return 8'sd127;
        if (value < -127) return -8'sd127;
        return 8'(value);
    endfunction

    // counts gained on the modulator in one cycle
    // each cycle's difference is taken mod 64 and summed, so that a window's error cannot alias
    // by a whole counter turn, as the difference of the window's end points would
    logic [5:0]        offset;
    logic [5:0]        offset_before;
    logic [5:0]        gained;
    logic              primed;

    assign offset = snap - expected;
    assign gained = offset - offset_before;

    // window sums
    logic [POSITION_BITS-1:0]       position;
    logic signed [SUM_BITS-1:0]     count_sum;
    logic signed [BALANCE_BITS-1:0] vote_sum;
    logic signed [SUM_BITS-1:0]     count_total;
    logic signed [BALANCE_BITS-1:0] vote_total;
    logic                           last;
    logic                           frequency_pass;
    logic                           phase_pass;
    logic [RUN_BITS-1:0]            passes;
    logic [RUN_BITS-1:0]            failures;

    assign count_total    = count_sum + $signed(gained);
    assign vote_total     = vote_sum + (early ? 1 : -1);
    assign last           = position == POSITION_BITS'(WINDOW - 1);
    assign frequency_pass = count_total >= -1 && count_total <= 1;
    assign phase_pass     = vote_total >= -BALANCE_LIMIT && vote_total <= BALANCE_LIMIT;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            offset_before   <= 6'd0;
            primed          <= 1'b0;
            position        <= '0;
            count_sum       <= '0;
            vote_sum        <= '0;
            passes          <= '0;
            failures        <= '0;
            locked          <= 1'b0;
            lost            <= 1'b0;
            frequency_ok    <= 1'b0;
            phase_ok        <= 1'b0;
            frequency_error <= 8'sd0;
            balance         <= 8'sd0;
        end else if (!enable) begin
            primed       <= 1'b0;
            position     <= '0;
            count_sum    <= '0;
            vote_sum     <= '0;
            passes       <= '0;
            failures     <= '0;
            locked       <= 1'b0;
            lost         <= 1'b0;
            frequency_ok <= 1'b0;
            phase_ok     <= 1'b0;
        end else begin
            offset_before <= offset;
            primed        <= 1'b1;
            lost          <= 1'b0;
            if (primed) begin
                position  <= last ? '0 : position + 1'b1;
                count_sum <= last ? '0 : count_total;
                vote_sum  <= last ? '0 : vote_total;
            end

            // verdict at the end of each window
            if (primed && last) begin
                frequency_ok    <= frequency_pass;
                phase_ok        <= phase_pass;
                frequency_error <= clip(count_total);
                balance         <= 8'(vote_total);
                if (frequency_pass && phase_pass) begin
                    failures <= '0;
                    if (passes < RUN_BITS'(LOCK_WINDOWS)) passes <= passes + 1'b1;
                    if (passes >= RUN_BITS'(LOCK_WINDOWS - 1)) locked <= 1'b1;
                end else begin
                    passes <= '0;
                    if (failures < RUN_BITS'(LOSS_WINDOWS)) failures <= failures + 1'b1;
                    if (locked && failures >= RUN_BITS'(LOSS_WINDOWS - 1)) begin
                        locked   <= 1'b0;
                        lost     <= 1'b1;
                        failures <= '0;
                    end
                end
            end
        end
    end

endmodule
