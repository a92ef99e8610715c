`timescale 1ps/1ps

module casinj_balance #(
    parameter int BAND = 8
) (
    input  logic clk,
    input  logic rst_n,
    input  logic early,
    input  logic clear,
    output logic balanced
);

    // last 32 decisions, early counted
    logic [31:0] history;
    logic [5:0]  earlies;
    logic [5:0]  age;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            earlies <= '0;
            age     <= '0;
        end else begin
            history <= {history[30:0], early};
            earlies <= earlies + 6'(early) - 6'(history[31]);
            if (clear) age <= '0;
            else if (age != 6'd32) age <= age + 1'b1;
        end
    end

    // the age counts decisions since the last change of the loop, so the window holds none before it
    assign balanced = age == 6'd32 && earlies >= 6'(16 - BAND / 2) && earlies <= 6'(16 + BAND / 2);

endmodule
