`timescale 1ps/1ps

// behavioural counter and windows, used only while the loop is brought up
module cntwin_model (
    input  logic [2:0] ck,
    input  logic       ref_clk,
    input  logic       refd,
    input  logic [5:0] pcw,
    input  logic [1:0] stg,
    input  logic       rstn,
    output logic [2:0] win,
    output logic [5:0] cnt,
    output logic [5:0] snap
);

    logic [5:0] count;
    logic [5:0] count_half;
    logic       hit;
    logic       h1;
    logic       h2;
    logic       seen;
    logic       seen_ref;

    always_ff @(posedge ck[0] or negedge rstn)
        if (!rstn) count <= '0;
        else count <= count + 6'd1;

    always_ff @(negedge ck[0] or negedge rstn)
        if (!rstn) begin
            hit        <= 1'b0;
            count_half <= '0;
            seen_ref   <= 1'b0;
        end else begin
            hit        <= count == pcw;
            count_half <= count;
            seen_ref   <= ref_clk;
        end

    always_ff @(negedge ck[1] or negedge rstn)
        if (!rstn) h1 <= 1'b0;
        else h1 <= hit;

    always_ff @(negedge ck[2] or negedge rstn)
        if (!rstn) h2 <= 1'b0;
        else h2 <= hit;

    // each window opens on its stage's rising edge one ring period before the targeted rising
    // edge, and closes on that edge: the targets are the rising edges of stages 0, 2 and 1 from
    // the one that moves the count to pcw + 2
    always_ff @(posedge ck[0] or negedge rstn)
        if (!rstn) win[0] <= 1'b0;
        else win[0] <= hit && stg == 2'd0;

    always_ff @(posedge ck[1] or negedge rstn)
        if (!rstn) win[1] <= 1'b0;
        else win[1] <= h1 && stg == 2'd1;

    always_ff @(posedge ck[2] or negedge rstn)
        if (!rstn) win[2] <= 1'b0;
        else win[2] <= h2 && stg == 2'd2;

    // one flag sampled by the selected stage's clock, as the leaf's clock mux does: the stage
    // may change while REFD is still high, and the flag must not rise a second time then
    always @(negedge rstn) seen <= 1'b0;
    always @(negedge ck[0]) if (rstn && stg == 2'd0) seen <= refd;
    always @(negedge ck[1]) if (rstn && stg == 2'd1) seen <= refd;
    always @(negedge ck[2]) if (rstn && stg == 2'd2) seen <= refd;

    always_ff @(posedge seen or negedge rstn)
        if (!rstn) cnt <= '0;
        else cnt <= stg == 2'd1 ? count_half : count;

    always_ff @(posedge seen_ref or negedge rstn)
        if (!rstn) snap <= '0;
        else snap <= count;

endmodule

// the logic and the behavioural counter in one d_cosim instance
module loop_top_cntwin #(
    parameter logic [15:0] FCW_RESET       = 16'd15616,
    parameter logic [15:0] DTC_GAIN_RESET  = 16'h8000,
    parameter logic [11:0] LOOP_GAIN_RESET = 12'h418,
    parameter logic [4:0]  COARSE_RESET    = 5'd16,
    parameter logic [15:0] FINE_RESET      = 16'h8000,
    parameter logic [5:0]  TRIM0_RESET     = 6'd32,
    parameter logic [5:0]  TRIM1_RESET     = 6'd32,
    parameter logic [5:0]  TRIM2_RESET     = 6'd32,
    parameter logic [1:0]  DITHER_RESET    = 2'd2,
    parameter logic        MODE_RESET      = 1'b1,
    parameter logic        START_ALIGNING  = 1'b0
) (
    input  logic       clk,
    input  logic       rstn,
    input  logic [2:0] det,
    input  logic [2:0] ck,
    input  logic       refd,
    output logic       en,
    output logic       cnt_rstn,
    output logic       inj_en,
    output logic [4:0] coarse,
    output logic [7:0] fine,
    output logic [3:0] dsm,
    output logic [8:0] dtc_code,
    output logic [5:0] pcw,
    output logic [1:0] stg,
    output logic [5:0] trim0,
    output logic [5:0] trim1,
    output logic [5:0] trim2,
    output logic [2:0] dith0,
    output logic [2:0] dith1,
    output logic [2:0] dith2,
    output logic [2:0] win
);

    logic [5:0] cnt;
    logic [5:0] snap;
    logic [2:0] ck_clean;
    logic       refd_clean;

    deglitch #(.HOLD(200)) ck0_filter (.raw(ck[0]), .clean(ck_clean[0]));
    deglitch #(.HOLD(200)) ck1_filter (.raw(ck[1]), .clean(ck_clean[1]));
    deglitch #(.HOLD(200)) ck2_filter (.raw(ck[2]), .clean(ck_clean[2]));
    deglitch #(.HOLD(2000)) refd_filter (.raw(refd), .clean(refd_clean));

    loop_top #(
        .FCW_RESET       (FCW_RESET),
        .DTC_GAIN_RESET  (DTC_GAIN_RESET),
        .LOOP_GAIN_RESET (LOOP_GAIN_RESET),
        .COARSE_RESET    (COARSE_RESET),
        .FINE_RESET      (FINE_RESET),
        .TRIM0_RESET     (TRIM0_RESET),
        .TRIM1_RESET     (TRIM1_RESET),
        .TRIM2_RESET     (TRIM2_RESET),
        .DITHER_RESET    (DITHER_RESET),
        .MODE_RESET      (MODE_RESET),
        .START_ALIGNING  (START_ALIGNING)
    ) logic_top (.*);

    cntwin_model counter (
        .ck      (ck_clean),
        .ref_clk (logic_top.clk_clean),
        .refd    (refd_clean),
        .pcw     (pcw),
        .stg     (stg),
        .rstn    (cnt_rstn),
        .win     (win),
        .cnt     (cnt),
        .snap    (snap)
    );

endmodule
