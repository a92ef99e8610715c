`timescale 1ps/1ps

module casinj_regs #(
    parameter logic [15:0] FCW_RESET       = 16'd15616,
    parameter logic        MODE_RESET      = 1'b1,
    parameter logic [15:0] DTC_GAIN_RESET  = 16'h8000,
    parameter logic [11:0] LOOP_GAIN_RESET = 12'h418,
    parameter logic [4:0]  COARSE_RESET    = 5'd16,
    parameter logic [15:0] FINE_RESET      = 16'h8000,
    parameter logic [5:0]  TRIM0_RESET     = 6'd32,
    parameter logic [5:0]  TRIM1_RESET     = 6'd32,
    parameter logic [5:0]  TRIM2_RESET     = 6'd32,
    parameter logic [1:0]  DITHER_RESET    = 2'd2
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,

    output logic [15:0] fcw,
    output logic        injection,
    output logic [15:0] dtc_gain,
    output logic [3:0]  ki_shift,
    output logic [3:0]  kp_shift,
    output logic [3:0]  skew_shift,
    output logic [4:0]  coarse,
    output logic [15:0] fine,
    output logic [5:0]  trim0,
    output logic [5:0]  trim1,
    output logic [5:0]  trim2,
    output logic        trim_write,
    output logic        skew_start,
    output logic        dtc_gain_write,
    output logic        dtc_cal_start,
    output logic [1:0]  dither,
    output logic        fcw_write,
    output logic        mode_write,
    output logic        dither_write,

    input  logic [15:0] fine_live,
    input  logic [5:0]  trim0_live,
    input  logic [5:0]  trim1_live,
    input  logic [5:0]  trim2_live,
    input  logic        skew_busy,
    input  logic        skew_done,
    input  logic        skew_fail,
    input  logic [2:0]  skew_failed,
    input  logic        skew_timed_out,
    input  logic [15:0] dtc_gain_live,
    input  logic        dtc_cal_busy,
    input  logic        dtc_cal_done,
    input  logic        dtc_cal_converged,
    input  logic        dtc_cal_railed,
    input  logic        dtc_cal_timed_out,
    input  logic        locked,
    input  logic        lock_lost,
    input  logic        frequency_ok,
    input  logic        phase_ok,
    input  logic [7:0]  frequency_error,
    input  logic [7:0]  balance,
    input  logic [5:0]  cnt_live,
    input  logic [5:0]  snap_live,
    input  logic [5:0]  count_error,
    input  logic        aligned,
    input  logic        tracking,
    input  logic [3:0]  sequence_state,
    input  logic        cal_fail,
    input  logic        ready_timeout,
    input  logic [4:0]  band,
    input  logic [15:0] companion
);

    localparam logic [4:0] ADDR_FCW         = 5'h00;
    localparam logic [4:0] ADDR_MODE        = 5'h01;
    localparam logic [4:0] ADDR_DTC_GAIN    = 5'h02;
    localparam logic [4:0] ADDR_LOOP_GAIN   = 5'h03;
    localparam logic [4:0] ADDR_COARSE      = 5'h04;
    localparam logic [4:0] ADDR_FINE        = 5'h05;
    localparam logic [4:0] ADDR_TRIM0       = 5'h06;
    localparam logic [4:0] ADDR_TRIM1       = 5'h07;
    localparam logic [4:0] ADDR_TRIM2       = 5'h08;
    localparam logic [4:0] ADDR_DITHER      = 5'h09;
    localparam logic [4:0] ADDR_STATUS      = 5'h0a;
    localparam logic [4:0] ADDR_SKEW_CAL    = 5'h0b;
    localparam logic [4:0] ADDR_LOCK        = 5'h0c;
    localparam logic [4:0] ADDR_LOCK_ERROR  = 5'h0d;
    localparam logic [4:0] ADDR_DTC_CAL     = 5'h0e;
    localparam logic [4:0] ADDR_GAIN_LIVE   = 5'h0f;
    localparam logic [4:0] ADDR_FINE_LIVE   = 5'h10;
    localparam logic [4:0] ADDR_TRIM01_LIVE = 5'h11;
    localparam logic [4:0] ADDR_TRIM2_LIVE  = 5'h12;
    localparam logic [4:0] ADDR_COUNTS      = 5'h13;
    localparam logic [4:0] ADDR_COUNT_ERROR = 5'h14;
    localparam logic [4:0] ADDR_SEQUENCE    = 5'h15;
    localparam logic [4:0] ADDR_COMPANION   = 5'h16;

    // 14.0 and 16.0 with 10 fraction bits
    localparam logic [15:0] FCW_MIN    = 16'd14336;
    localparam logic [15:0] FCW_MAX    = 16'd16384;
    localparam logic [15:0] DITHER_MAX = 16'd3;

    logic        fcw_refused;
    logic        dither_refused;
    logic        lost_seen;
    logic        ready_timeout_seen;
    logic [15:0] read_value;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fcw            <= FCW_RESET;
            injection      <= MODE_RESET;
            dtc_gain       <= DTC_GAIN_RESET;
            ki_shift       <= LOOP_GAIN_RESET[3:0];
            kp_shift       <= LOOP_GAIN_RESET[7:4];
            skew_shift     <= LOOP_GAIN_RESET[11:8];
            coarse         <= COARSE_RESET;
            fine           <= FINE_RESET;
            trim0          <= TRIM0_RESET;
            trim1          <= TRIM1_RESET;
            trim2          <= TRIM2_RESET;
            trim_write     <= 1'b0;
            skew_start     <= 1'b0;
            dtc_gain_write <= 1'b0;
            dtc_cal_start  <= 1'b0;
            fcw_write      <= 1'b0;
            mode_write     <= 1'b0;
            dither_write   <= 1'b0;
            dither         <= DITHER_RESET;
            fcw_refused    <= 1'b0;
            dither_refused <= 1'b0;
            lost_seen      <= 1'b0;
            ready_timeout_seen <= 1'b0;
            rdata          <= 16'd0;
        end else begin
            trim_write     <= 1'b0;
            skew_start     <= 1'b0;
            dtc_gain_write <= 1'b0;
            dtc_cal_start  <= 1'b0;
            fcw_write      <= 1'b0;
            mode_write     <= 1'b0;
            dither_write   <= 1'b0;
            if (we) begin
                case (addr)
                    ADDR_FCW:
                        if (wdata >= FCW_MIN && wdata <= FCW_MAX) begin
                            fcw       <= wdata;
                            fcw_write <= 1'b1;
                        end else fcw_refused <= 1'b1;
                    ADDR_MODE: begin
                        injection  <= wdata[0];
                        mode_write <= 1'b1;
                    end
                    ADDR_DTC_GAIN: begin
                        dtc_gain <= wdata;
                        dtc_gain_write <= 1'b1;
                    end
                    ADDR_LOOP_GAIN: {skew_shift, kp_shift, ki_shift} <= wdata[11:0];
                    ADDR_COARSE:    coarse <= wdata[4:0];
                    ADDR_FINE:      fine <= wdata;
                    ADDR_TRIM0: begin
                        trim0 <= wdata[5:0];
                        trim_write <= 1'b1;
                    end
                    ADDR_TRIM1: begin
                        trim1 <= wdata[5:0];
                        trim_write <= 1'b1;
                    end
                    ADDR_TRIM2: begin
                        trim2 <= wdata[5:0];
                        trim_write <= 1'b1;
                    end
                    ADDR_DITHER:
                        if (wdata <= DITHER_MAX) begin
                            dither       <= wdata[1:0];
                            dither_write <= 1'b1;
                        end else dither_refused <= 1'b1;
                    ADDR_STATUS: begin
                        if (wdata[0]) fcw_refused <= 1'b0;
                        if (wdata[1]) dither_refused <= 1'b0;
                        if (wdata[4]) ready_timeout_seen <= 1'b0;
                    end
                    ADDR_SKEW_CAL:  skew_start <= wdata[0];
                    // lost is cleared by writing one: a read carries no strobe, as rdata follows addr
                    ADDR_LOCK:      if (wdata[1]) lost_seen <= 1'b0;
                    ADDR_DTC_CAL:   dtc_cal_start <= wdata[0];
                    default: ;
                endcase
            end
            // a loss in the same cycle as the clearing write wins
            if (lock_lost) lost_seen <= 1'b1;
            if (ready_timeout) ready_timeout_seen <= 1'b1;
            rdata <= read_value;
        end
    end

    always_comb begin
        case (addr)
            ADDR_FCW:         read_value = fcw;
            ADDR_MODE:        read_value = {15'd0, injection};
            ADDR_DTC_GAIN:    read_value = dtc_gain;
            ADDR_LOOP_GAIN:   read_value = {4'd0, skew_shift, kp_shift, ki_shift};
            ADDR_COARSE:      read_value = {11'd0, coarse};
            ADDR_FINE:        read_value = fine;
            ADDR_TRIM0:       read_value = {10'd0, trim0};
            ADDR_TRIM1:       read_value = {10'd0, trim1};
            ADDR_TRIM2:       read_value = {10'd0, trim2};
            ADDR_DITHER:      read_value = {14'd0, dither};
            ADDR_STATUS:      read_value = {11'd0, ready_timeout_seen, tracking, aligned, dither_refused, fcw_refused};
            ADDR_SKEW_CAL:    read_value = {9'd0, skew_timed_out, skew_failed, skew_fail, skew_done, skew_busy};
            ADDR_LOCK:        read_value = {12'd0, phase_ok, frequency_ok, lost_seen, locked};
            ADDR_LOCK_ERROR:  read_value = {balance, frequency_error};
            ADDR_DTC_CAL:     read_value = {11'd0, dtc_cal_timed_out, dtc_cal_railed, dtc_cal_converged,
                                            dtc_cal_done, dtc_cal_busy};
            ADDR_GAIN_LIVE:   read_value = dtc_gain_live;
            ADDR_FINE_LIVE:   read_value = fine_live;
            ADDR_TRIM01_LIVE: read_value = {2'd0, trim1_live, 2'd0, trim0_live};
            ADDR_TRIM2_LIVE:  read_value = {10'd0, trim2_live};
            ADDR_COUNTS:      read_value = {2'd0, snap_live, 2'd0, cnt_live};
            ADDR_COUNT_ERROR: read_value = {10'd0, count_error};
            ADDR_SEQUENCE:    read_value = {3'd0, band, 3'd0, cal_fail, sequence_state};
            ADDR_COMPANION:   read_value = companion;
            default:          read_value = 16'd0;
        endcase
    end

endmodule
