`timescale 1ps/1ps

module casinj_dsm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] fcw,
    input  logic [15:0] gain,
    input  logic        align,
    input  logic [5:0]  cnt,
    output logic [1:0]  stage,
    output logic [5:0]  pcw,
    output logic [5:0]  expected,
    output logic [8:0]  code,
    output logic [9:0]  residue,
    output logic [1:0]  flight_stage,
    output logic [5:0]  count_error
);

    // phase in thirds of a DCO period: counter cycle, third within it, residue
    logic [5:0]  cycle;
    logic [1:0]  third;
    logic [5:0]  flight_expected;

    // advance by 3*fcw thirds
    logic [17:0] increment;
    logic [10:0] residue_sum;
    logic [6:0]  thirds;

    assign increment   = 18'(fcw) * 18'd3;
    assign residue_sum = {1'b0, residue} + {1'b0, increment[9:0]};
    assign thirds      = 7'(third) + 7'(increment[16:10]) + 7'(residue_sum[10]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle   <= 6'd0;
            third   <= 2'd0;
            residue <= 10'd0;
        end else begin
            cycle   <= cycle + 6'(thirds / 7'd3) + (align ? count_error : 6'd0);
            third   <= 2'(thirds % 7'd3);
            residue <= residue_sum[9:0];
        end
    end

    // next edge: the third at or after the reference edge
    logic       next_wraps;
    logic [1:0] next_third;

    assign next_wraps = residue != 10'd0 && third == 2'd2;
    assign next_third = residue == 10'd0 ? third : (next_wraps ? 2'd0 : third + 2'd1);
    assign expected   = next_wraps ? cycle + 6'd1 : cycle;
    // the window is armed one ring period before its edge
    assign pcw        = expected - 6'd2;

    // rising edges come in the order 0, 2, 1
    always_comb begin
        case (next_third)
            2'd0:    stage = 2'd0;
            2'd1:    stage = 2'd2;
            default: stage = 2'd1;
        endcase
    end

    // code = round(g * (1 - r)), g has 7 fraction bits
    logic [26:0] product;
    logic [9:0]  rounded;

    assign product = 27'(gain) * 27'(11'd1024 - {1'b0, residue});
    assign rounded = 10'((product + 27'd65536) >> 17);
    assign code    = residue == 10'd0 ? 9'd0 : (rounded[9] ? 9'd511 : rounded[8:0]);

    // the edge in flight, whose detector and count are read at the next edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            flight_stage    <= 2'd0;
            flight_expected <= 6'd0;
        end else begin
            flight_stage    <= stage;
            flight_expected <= expected + (align ? count_error : 6'd0);
        end
    end

    assign count_error = cnt - flight_expected;

endmodule
