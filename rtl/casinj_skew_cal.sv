`timescale 1ps/1ps

module casinj_skew_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic       update,
    input  logic [1:0] stage,
    input  logic       early,
    input  logic [3:0] step_shift,
    input  logic [1:0] amplitude,
    input  logic [5:0] preset0,
    input  logic [5:0] preset1,
    input  logic [5:0] preset2,
    output logic [5:0] trim0,
    output logic [5:0] trim1,
    output logic [5:0] trim2,
    output logic [2:0] dith0,
    output logic [2:0] dith1,
    output logic [2:0] dith2
);

    // trims in units of 2^-16 code
    localparam int FRAC  = 16;
    localparam int WIDTH = 6 + FRAC;
    localparam logic signed [WIDTH+1:0] TOP  = (WIDTH+2)'(63 << FRAC);
    localparam logic [31:0]             SEED = 32'd2463534242;

    logic [2:0][WIDTH-1:0]   level;
    logic [2:0][WIDTH-1:0]   loaded;
    logic [2:0][WIDTH-1:0]   stepped;
    logic [2:0][WIDTH+1:0]   moved;
    logic [2:0][5:0]         preset;
    logic [2:0][5:0]         trim;
    logic signed [WIDTH+1:0] half_step;
    logic                    fits;

    assign preset    = {preset2, preset1, preset0};
    assign half_step = (WIDTH+2)'(1) <<< (FRAC - 1 - step_shift);

    // the selected stage moves by two half steps and the others by one the other way, so the
    // sum of the three never changes; an update that would take any trim off its range is
    // dropped rather than clipped, which would move the mean
    always_comb begin
        fits = 1'b1;
        for (int s = 0; s < 3; s++) begin
            if (2'(s) == stage) moved[s] = $signed({2'b00, level[s]}) + (early ? -2 * half_step : 2 * half_step);
            else moved[s] = $signed({2'b00, level[s]}) + (early ? half_step : -half_step);
            if ($signed(moved[s]) < 0 || $signed(moved[s]) > TOP) fits = 1'b0;
        end
    end

    always_comb begin
        for (int s = 0; s < 3; s++) begin
            loaded[s]  = WIDTH'(preset[s]) << FRAC;
            stepped[s] = WIDTH'(moved[s]);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) level <= {3{WIDTH'(32) << FRAC}};
        else if (load) level <= loaded;
        else if (update && fits) level <= stepped;
    end

    // nearest code; a level never exceeds 63.0, so this cannot wrap
    always_comb begin
        for (int s = 0; s < 3; s++) trim[s] = 6'((level[s] + (WIDTH'(1) << (FRAC - 1))) >> FRAC);
    end

    assign {trim2, trim1, trim0} = trim;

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

endmodule
