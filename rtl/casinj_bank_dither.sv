`timescale 1ps/1ps

module casinj_bank_dither #(
    parameter int WIDTH = 10
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] fraction,
    output logic [3:0]       cells
);

    // the top two bits pick how many cells are on, the rest is dithered onto the next cell
    logic [1:0]       quarters;
    logic [WIDTH-3:0] remainder;
    logic [WIDTH-3:0] accumulator;
    logic [WIDTH-2:0] sum;
    logic             carry;

    assign quarters  = fraction[WIDTH-1:WIDTH-2];
    assign remainder = fraction[WIDTH-3:0];
    assign sum       = {1'b0, accumulator} + {1'b0, remainder};
    assign carry     = sum[WIDTH-2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) accumulator <= '0;
        else accumulator <= sum[WIDTH-3:0];
    end

    always_comb begin
        for (int i = 0; i < 4; i++) begin
            cells[i] = 2'(i) < quarters || (2'(i) == quarters && carry);
        end
    end

endmodule
