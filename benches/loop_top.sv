`timescale 1ps/1ps

// d_cosim cannot take back an input event when ngspice rejects a time step, so an edge can arrive
// twice; a change that reverses the last accepted one within HOLD is dropped
module deglitch #(
    parameter realtime HOLD = 2000
) (
    input  logic raw,
    output logic clean
);

    realtime last;

    initial begin
        clean = 1'b0;
        last  = -1.0e9;
    end

    always @(raw)
        if (raw !== clean && $realtime - last >= HOLD) begin
            clean = raw;
            last  = $realtime;
        end

endmodule

// the logic as the closed-loop bench sees it: ports in one input and one output vector order,
// presets given as reset values by the bench
module loop_top #(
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
    input  logic [5:0] cnt,
    input  logic [5:0] snap,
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
    output logic [2:0] dith2
);

    logic [15:0] rdata;
    logic        clk_clean;

    deglitch #(.HOLD(2000)) clk_filter (.raw(clk), .clean(clk_clean));

    casinj_ctrl #(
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
        // the closed-loop runs start from preset codes, with no sequencer acting
        .PRESET_START    (1'b1)
    ) ctrl (
        .clk      (clk_clean),
        .rstn     (rstn),
        // regulators taken as ready, since the bench starts the logic past its settle (START_ALIGNING)
        .reg_ready (2'b11),
        .addr     (5'd0),
        .wdata    (16'd0),
        .we       (1'b0),
        .rdata    (rdata),
        .det      (det),
        .cnt      (cnt),
        .snap     (snap),
        .en       (en),
        .cnt_rstn (cnt_rstn),
        .inj_en   (inj_en),
        .coarse   (coarse),
        .fine     (fine),
        .dsm      (dsm),
        .dtc_code (dtc_code),
        .pcw      (pcw),
        .stg      (stg),
        .trim0    (trim0),
        .trim1    (trim1),
        .trim2    (trim2),
        .dith0    (dith0),
        .dith1    (dith1),
        .dith2    (dith2)
    );


    // START_ALIGNING takes the logic past its reset synchroniser and first hold cycle, with the
    // counter released, as the bench's reset ends: the count captured after the first reference
    // edge is aligned on the second, and the third is injected. The analog transient then spends
    // two reference cycles, not five, before the first injection.
    always @(posedge rstn)
        if (START_ALIGNING) begin
            force ctrl.reset_pipe = 2'b11;
            force ctrl.step = 3'd1;
            force ctrl.cnt_rstn = 1'b1;
            #1;
            release ctrl.reset_pipe;
            release ctrl.step;
            release ctrl.cnt_rstn;
        end

endmodule
