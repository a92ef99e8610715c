`timescale 1ps/1ps

module casinj_ctrl #(
    parameter logic [15:0] FCW_RESET       = 16'd15616,
    parameter logic        MODE_RESET      = 1'b1,
    parameter logic [15:0] DTC_GAIN_RESET  = 16'h8000,
    parameter logic [11:0] LOOP_GAIN_RESET = 12'h418,
    parameter logic [4:0]  COARSE_RESET    = 5'd16,
    parameter logic [15:0] FINE_RESET      = 16'h8000,
    parameter logic [5:0]  TRIM0_RESET     = 6'd32,
    parameter logic [5:0]  TRIM1_RESET     = 6'd32,
    parameter logic [5:0]  TRIM2_RESET     = 6'd32,
    parameter logic [1:0]  DITHER_RESET    = 2'd2,
    parameter logic        PRESET_START    = 1'b0
) (
    input  logic        clk,
    input  logic        rstn,
    input  logic [1:0]  reg_ready,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    output logic [15:0] rdata,
    input  logic [2:0]  det,
    input  logic [5:0]  cnt,
    input  logic [5:0]  snap,
    output logic        en,
    output logic        cnt_rstn,
    output logic        inj_en,
    output logic [4:0]  coarse,
    output logic [7:0]  fine,
    output logic [3:0]  dsm,
    output logic [8:0]  dtc_code,
    output logic [5:0]  pcw,
    output logic [1:0]  stg,
    output logic [5:0]  trim0,
    output logic [5:0]  trim1,
    output logic [5:0]  trim2,
    output logic [2:0]  dith0,
    output logic [2:0]  dith1,
    output logic [2:0]  dith2
);

    // reset: asserted at once, released on a rising edge
    logic [1:0] reset_pipe;
    logic       rst_n;

    always_ff @(posedge clk or negedge rstn) begin
        if (!rstn) reset_pipe <= 2'b00;
        else reset_pipe <= {reset_pipe[0], 1'b1};
    end

    assign rst_n = reset_pipe[1];

    // regulators' ready (bit 0 ring, bit 1 reference), asynchronous to REF
    logic [1:0] ready_meta;
    logic [1:0] ready_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ready_meta <= 2'b00;
            ready_sync <= 2'b00;
        end else begin
            ready_meta <= reg_ready;
            ready_sync <= ready_meta;
        end
    end

    // registers
    logic [15:0] fcw;
    logic        injection;
    logic [15:0] dtc_gain;
    logic [3:0]  ki_shift;
    logic [3:0]  kp_shift;
    logic [3:0]  skew_shift;
    logic [4:0]  coarse_preset;
    logic [15:0] fine_preset;
    logic [5:0]  trim0_preset;
    logic [5:0]  trim1_preset;
    logic [5:0]  trim2_preset;
    logic        trim_write;
    logic [1:0]  dither;
    logic [15:0] fine_live;
    logic [5:0]  cnt_live;
    logic [5:0]  snap_live;
    logic [5:0]  count_error;
    logic        aligned;
    logic        tracking;
    logic [5:0]  trim0_next;
    logic [5:0]  trim1_next;
    logic [5:0]  trim2_next;
    logic        skew_start;
    logic        skew_inject;
    logic        skew_busy;
    logic        skew_coarse;
    logic        skew_done;
    logic        skew_fail;
    logic [2:0]  skew_failed;
    logic        skew_timed_out;
    logic        dtc_gain_write;
    logic        dtc_cal_start;
    logic [15:0] dtc_gain_live;
    logic        dtc_cal_busy;
    logic        dtc_cal_done;
    logic        dtc_cal_converged;
    logic        dtc_cal_railed;
    logic        dtc_cal_timed_out;
    logic        locked;
    logic        lock_lost;
    logic        count_lost;
    logic        frequency_ok;
    logic        phase_ok;
    logic [7:0]  frequency_error;
    logic [7:0]  balance;
    logic        fcw_write;
    logic        mode_write;
    logic        dither_write;
    logic [15:0] fcw_live;
    logic        injection_live;
    logic [1:0]  dither_live;
    logic [4:0]  band;
    logic        restart;
    logic        track;
    logic        fine_load;
    logic [15:0] fine_word;
    logic        sequence_dtc_cal_start;
    logic        sequence_skew_start;
    logic        skew_release;
    logic        skew_allowed;
    logic        lock_clear;
    logic        cal_abort;
    logic        follow;
    logic signed [15:0] skew_kick;
    logic        skew_kick_valid;
    logic        gain_load;
    logic [15:0] gain_value;
    logic [3:0]  sequence_state;
    logic        cal_fail;
    logic        ready_timeout;
    logic [15:0] companion;

    casinj_regs #(
        .FCW_RESET       (FCW_RESET),
        .MODE_RESET      (MODE_RESET),
        .DTC_GAIN_RESET  (DTC_GAIN_RESET),
        .LOOP_GAIN_RESET (LOOP_GAIN_RESET),
        .COARSE_RESET    (COARSE_RESET),
        .FINE_RESET      (FINE_RESET),
        .TRIM0_RESET     (TRIM0_RESET),
        .TRIM1_RESET     (TRIM1_RESET),
        .TRIM2_RESET     (TRIM2_RESET),
        .DITHER_RESET    (DITHER_RESET)
    ) regs (
        .clk               (clk),
        .rst_n             (rst_n),
        .addr              (addr),
        .wdata             (wdata),
        .we                (we),
        .rdata             (rdata),
        .fcw               (fcw),
        .injection         (injection),
        .dtc_gain          (dtc_gain),
        .ki_shift          (ki_shift),
        .kp_shift          (kp_shift),
        .skew_shift        (skew_shift),
        .coarse            (coarse_preset),
        .fine              (fine_preset),
        .trim0             (trim0_preset),
        .trim1             (trim1_preset),
        .trim2             (trim2_preset),
        .trim_write        (trim_write),
        .skew_start        (skew_start),
        .dtc_gain_write    (dtc_gain_write),
        .dtc_cal_start     (dtc_cal_start),
        .dither            (dither),
        .fcw_write         (fcw_write),
        .mode_write        (mode_write),
        .dither_write      (dither_write),
        .fine_live         (fine_live),
        .trim0_live        (trim0_next),
        .trim1_live        (trim1_next),
        .trim2_live        (trim2_next),
        .skew_busy         (skew_busy),
        .skew_done         (skew_done),
        .skew_fail         (skew_fail),
        .skew_failed       (skew_failed),
        .skew_timed_out    (skew_timed_out),
        .dtc_gain_live     (dtc_gain_live),
        .dtc_cal_busy      (dtc_cal_busy),
        .dtc_cal_done      (dtc_cal_done),
        .dtc_cal_converged (dtc_cal_converged),
        .dtc_cal_railed    (dtc_cal_railed),
        .dtc_cal_timed_out (dtc_cal_timed_out),
        .locked            (locked),
        .lock_lost         (lock_lost || count_lost),
        .frequency_ok      (frequency_ok),
        .phase_ok          (phase_ok),
        .frequency_error   (frequency_error),
        .balance           (balance),
        .cnt_live          (cnt_live),
        .snap_live         (snap_live),
        .count_error       (count_error),
        .aligned           (aligned),
        .tracking          (tracking),
        .sequence_state    (sequence_state),
        .cal_fail          (cal_fail),
        .ready_timeout     (ready_timeout),
        .band              (band),
        .companion         (companion)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cnt_live  <= 6'd0;
            snap_live <= 6'd0;
        end else begin
            cnt_live  <= cnt;
            snap_live <= snap;
        end
    end

    // start-up: two cycles of hold, align the count on the third, injection from the fourth,
    // tracking once the first edge with an aligned window has been read
    localparam logic [2:0] ALIGN_STEP = 3'd2;
    localparam logic [2:0] TRACK_STEP = 3'd4;

    logic [2:0] step;
    logic       align;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) step <= 3'd0;
        else if (restart) step <= 3'd0;
        else if (step != TRACK_STEP) step <= step + 3'd1;
    end

    assign align    = step == ALIGN_STEP;
    assign aligned  = step > ALIGN_STEP;
    assign tracking = step == TRACK_STEP && track;

    // modulator
    logic [1:0] stage_next;
    logic [5:0] pcw_next;
    logic [5:0] expected;
    logic [8:0] code_next;
    logic [9:0] residue;
    logic [1:0] flight_stage;
    logic       early;

    casinj_dsm modulator (
        .clk          (clk),
        .rst_n        (rst_n),
        .fcw          (fcw_live),
        .gain         (dtc_gain_live),
        .align        (align),
        .cnt          (cnt),
        .stage        (stage_next),
        .pcw          (pcw_next),
        .expected     (expected),
        .code         (code_next),
        .residue      (residue),
        .flight_stage (flight_stage),
        .count_error  (count_error)
    );

    assign early = det[flight_stage];

    // DTC gain: calibrated in fallback and held in injection mode; a write of the register reloads it
    // and ends a calibration under way. From presets the register's value holds until tracking; the
    // sequencer instead loads the scaled gain itself, which must survive its later re-acquisitions
    casinj_dtc_cal #(.GAIN_RESET(DTC_GAIN_RESET)) dtc_cal (
        .clk       (clk),
        .rst_n     (rst_n),
        .load      ((PRESET_START && !tracking) || gain_load || dtc_gain_write),
        .preset    (gain_load ? gain_value : dtc_gain),
        .start     (dtc_cal_start || sequence_dtc_cal_start),
        .abort     (cal_abort),
        .enable    (tracking && !injection_live),
        .follow    (follow && tracking && injection_live),
        .hold      (skew_coarse),
        .stage     (stage_next),
        .residue   (residue),
        .early     (early),
        .gain      (dtc_gain_live),
        .busy      (dtc_cal_busy),
        .done      (dtc_cal_done),
        .converged (dtc_cal_converged),
        .railed    (dtc_cal_railed),
        .timed_out (dtc_cal_timed_out),
        .recorded  ()
    );

    // lock detection
    // snap_live holds SNAP from the edge before last, so the expected count is delayed two cycles to
    // match and rebased at alignment as the modulator's own is
    logic [5:0] expected_flight;
    logic [5:0] expected_snap;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            expected_flight <= 6'd0;
            expected_snap   <= 6'd0;
        end else begin
            expected_flight <= expected + (align ? count_error : 6'd0);
            expected_snap   <= expected_flight;
        end
    end

    casinj_lock lock_detect (
        .clk             (clk),
        .rst_n           (rst_n),
        .enable          (tracking && !lock_clear),
        .snap            (snap_live),
        .expected        (expected_snap),
        .early           (early),
        .locked          (locked),
        .lost            (lock_lost),
        .frequency_ok    (frequency_ok),
        .phase_ok        (phase_ok),
        .frequency_error (frequency_error),
        .balance         (balance)
    );

    // loop filter and bank dither
    logic [7:0] fine_next;
    logic [9:0] fraction;
    logic [3:0] cells;

    casinj_lf filter (
        .clk       (clk),
        .rst_n     (rst_n),
        .load      (fine_load),
        .update    (tracking),
        .early     (early),
        .injection (injection_live),
        .ki_shift  (ki_shift),
        .kp_shift  (kp_shift),
        .preset    (fine_word),
        .fine      (fine_next),
        .fraction  (fraction),
        .word_live (fine_live)
    );

    casinj_bank_dither #(.WIDTH(10)) bank_dither (
        .clk      (clk),
        .rst_n    (rst_n),
        .fraction (fraction),
        .cells    (cells)
    );

    // skew calibration: started by software or the sequencer, runs while tracking in fallback mode
    logic [2:0] dith0_next;
    logic [2:0] dith1_next;
    logic [2:0] dith2_next;

    casinj_skew_cal #(
        .TRIM0_RESET (TRIM0_RESET),
        .TRIM1_RESET (TRIM1_RESET),
        .TRIM2_RESET (TRIM2_RESET)
    ) skew_cal (
        .clk       (clk),
        .rst_n     (rst_n),
        .load      ((PRESET_START && !tracking) || trim_write),
        .start     (skew_start || sequence_skew_start),
        .abort     (cal_abort),
        .enable    (tracking && !injection_live && skew_allowed),
        .release_fine (skew_release),
        .stage     (stage_next),
        .early     (early),
        .amplitude (dither_live),
        .preset0   (trim0_preset),
        .preset1   (trim1_preset),
        .preset2   (trim2_preset),
        .trim0     (trim0_next),
        .trim1     (trim1_next),
        .trim2     (trim2_next),
        .dith0     (dith0_next),
        .dith1     (dith1_next),
        .dith2     (dith2_next),
        .inject    (skew_inject),
        .kick      (skew_kick),
        .kick_valid (skew_kick_valid),
        .busy      (skew_busy),
        .coarse    (skew_coarse),
        .done      (skew_done),
        .cal_fail  (skew_fail),
        .failed    (skew_failed),
        .timed_out (skew_timed_out)
    );

    // a trim within two codes of either end
    logic trim_railed;

    assign trim_railed = trim0_next < 6'd2 || trim0_next > 6'd61 || trim1_next < 6'd2 || trim1_next > 6'd61 ||
                         trim2_next < 6'd2 || trim2_next > 6'd61;

    // start from the codes written by software, as today, or from a cold start by the sequencer
    generate
        if (PRESET_START) begin : preset_start
            assign fcw_live               = fcw;
            assign injection_live         = injection;
            assign dither_live            = dither;
            assign band                   = coarse_preset;
            assign restart                = 1'b0;
            assign track                  = 1'b1;
            assign fine_load              = 1'b0;
            assign fine_word              = fine_preset;
            assign sequence_dtc_cal_start = 1'b0;
            assign sequence_skew_start    = 1'b0;
            assign skew_release           = 1'b1;
            assign skew_allowed           = 1'b1;
            assign cal_abort              = 1'b0;
            assign lock_clear             = 1'b0;
            assign follow                 = 1'b0;
            assign gain_load              = 1'b0;
            assign gain_value             = 16'd0;
            assign sequence_state         = 4'hf;
            assign cal_fail               = 1'b0;
            assign count_lost             = 1'b0;
            assign ready_timeout          = 1'b0;
            assign companion              = fcw;
        end else begin : cold_start
            casinj_seq #(
                .FCW_RESET    (FCW_RESET),
                .COARSE_RESET (COARSE_RESET)
            ) sequencer (
                .clk               (clk),
                .rst_n             (rst_n),
                .supplies_ready    (&ready_sync),
                .fcw               (fcw),
                .fcw_write         (fcw_write),
                .injection         (injection),
                .mode_write        (mode_write),
                .dither            (dither),
                .dither_write      (dither_write),
                .gain_preset       (dtc_gain),
                .snap              (snap_live),
                .count_error       (count_error),
                .early             (early),
                .aligned           (aligned),
                .fine              (fine_next),
                .locked            (locked),
                .lock_lost         (lock_lost),
                .frequency_ok      (frequency_ok),
                .gain              (dtc_gain_live),
                .dtc_cal_done      (dtc_cal_done),
                .dtc_cal_converged (dtc_cal_converged),
                .skew_done         (skew_done),
                .skew_timed_out    (skew_timed_out),
                .skew_fail         (skew_fail),
                .trim_railed       (trim_railed),
                .skew_kick         (skew_kick),
                .skew_kick_valid   (skew_kick_valid),
                .fine_live         (fine_live),
                .fcw_live          (fcw_live),
                .band              (band),
                .restart           (restart),
                .track             (track),
                .fine_load         (fine_load),
                .fine_word         (fine_word),
                .inject            (injection_live),
                .dither_live       (dither_live),
                .dtc_cal_start     (sequence_dtc_cal_start),
                .skew_start        (sequence_skew_start),
                .skew_release      (skew_release),
                .skew_allowed      (skew_allowed),
                .cal_abort         (cal_abort),
                .lock_clear        (lock_clear),
                .follow            (follow),
                .gain_load         (gain_load),
                .gain_value        (gain_value),
                .state             (sequence_state),
                .cal_fail          (cal_fail),
                .count_lost        (count_lost),
                .ready_timeout     (ready_timeout),
                .companion         (companion)
            );
        end
    endgenerate

    // analog-bound codes move on the falling edge, away from the delayed reference edge
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en       <= 1'b0;
            cnt_rstn <= 1'b0;
            inj_en   <= 1'b0;
            coarse   <= COARSE_RESET;
            fine     <= FINE_RESET[15:8];
            dsm      <= 4'd0;
            dtc_code <= 9'd0;
            pcw      <= 6'd0;
            stg      <= 2'd0;
            trim0    <= TRIM0_RESET;
            trim1    <= TRIM1_RESET;
            trim2    <= TRIM2_RESET;
            dith0    <= 3'd4;
            dith1    <= 3'd4;
            dith2    <= 3'd4;
        end else begin
            en       <= 1'b1;
            cnt_rstn <= 1'b1;
            inj_en   <= (injection_live && aligned) || skew_inject;
            coarse   <= band;
            fine     <= fine_next;
            dsm      <= cells;
            dtc_code <= code_next;
            pcw      <= pcw_next;
            stg      <= stage_next;
            trim0    <= trim0_next;
            trim1    <= trim1_next;
            trim2    <= trim2_next;
            dith0    <= dith0_next;
            dith1    <= dith1_next;
            dith2    <= dith2_next;
        end
    end

endmodule
