`timescale 1ps/1ps

module casinj_lf (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,
    input  logic        update,
    input  logic        early,
    input  logic        injection,
    input  logic [3:0]  ki_shift,
    input  logic [3:0]  kp_shift,
    input  logic [15:0] preset,
    output logic [7:0]  fine,
    output logic [9:0]  fraction,
    output logic [15:0] word_live
);

    // fine word in units of 2^-16 fine LSB
    localparam int FRAC  = 16;
    localparam int WIDTH = 8 + FRAC;
    localparam logic signed [WIDTH+2:0] TOP = (WIDTH+3)'(2 ** WIDTH - 1);

    function automatic logic [WIDTH-1:0] clamp(input logic signed [WIDTH+2:0] value);
        if (value < 0) return '0;
        if (value > TOP) return '1;
        return value[WIDTH-1:0];
    endfunction

    logic signed [WIDTH+2:0] base;
    logic signed [WIDTH+2:0] integral_step;
    logic signed [WIDTH+2:0] proportional_step;
    logic signed [WIDTH+2:0] integral;
    logic signed [WIDTH+2:0] proportional;
    logic [WIDTH-1:0]        integrated;
    logic [WIDTH-1:0]        word;

    assign base              = (WIDTH+3)'({preset, 8'd0});
    assign integral_step     = (WIDTH+3)'(1) <<< (FRAC - ki_shift);
    assign proportional_step = (WIDTH+3)'(1) <<< (FRAC - kp_shift);

    // the integral is clamped so that preset + integral stays on the fine range
    assign integrated = clamp(base + integral + (early ? integral_step : -integral_step));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral     <= '0;
            proportional <= '0;
        end else if (load) begin
            integral     <= '0;
            proportional <= '0;
        end else begin
            if (update) integral <= $signed({3'b000, integrated}) - base;
            if (update && !injection) proportional <= early ? proportional_step : -proportional_step;
            else proportional <= '0;
        end
    end

    assign word      = clamp(base + integral + proportional);
    assign fine      = word[WIDTH-1:FRAC];
    assign fraction  = word[FRAC-1:FRAC-10];
    assign word_live = word[WIDTH-1:8];

endmodule
