`timescale 1ps/1ps

module tb_regs;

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

    logic        clk = 1'b0;
    logic        rst_n;
    logic [4:0]  addr;
    logic [15:0] wdata;
    logic        we;
    logic [15:0] rdata;
    logic [15:0] fcw;
    logic        injection;
    logic [15:0] dtc_gain;
    logic [3:0]  ki_shift;
    logic [3:0]  kp_shift;
    logic [3:0]  skew_shift;
    logic [4:0]  coarse;
    logic [15:0] fine;
    logic [5:0]  trim0;
    logic [5:0]  trim1;
    logic [5:0]  trim2;
    logic        trim_write;
    logic        skew_start;
    logic        skew_busy;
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
    logic        ready_timeout;
    logic        frequency_ok;
    logic        phase_ok;
    logic [7:0]  frequency_error;
    logic [7:0]  balance;
    logic [1:0]  dither;
    logic        fcw_write;
    logic        mode_write;
    logic        dither_write;

    casinj_regs dut (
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
        .coarse            (coarse),
        .fine              (fine),
        .trim0             (trim0),
        .trim1             (trim1),
        .trim2             (trim2),
        .trim_write        (trim_write),
        .skew_start        (skew_start),
        .dtc_gain_write    (dtc_gain_write),
        .dtc_cal_start     (dtc_cal_start),
        .dither            (dither),
        .fcw_write         (fcw_write),
        .mode_write        (mode_write),
        .dither_write      (dither_write),
        .fine_live         (16'h1234),
        .trim0_live        (6'd5),
        .trim1_live        (6'd6),
        .trim2_live        (6'd7),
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
        .lock_lost         (lock_lost),
        .frequency_ok      (frequency_ok),
        .phase_ok          (phase_ok),
        .frequency_error   (frequency_error),
        .balance           (balance),
        .cnt_live          (6'd9),
        .snap_live         (6'd10),
        .count_error       (6'd63),
        .aligned           (1'b1),
        .tracking          (1'b0),
        .sequence_state    (4'd8),
        .cal_fail          (1'b1),
        .ready_timeout     (ready_timeout),
        .band              (5'd21),
        .companion         (16'h3c4d)
    );

    always #10000 clk = ~clk;

    int errors = 0;

    task automatic write(input logic [4:0] a, input logic [15:0] d);
        @(negedge clk);
        addr  = a;
        wdata = d;
        we    = 1'b1;
        @(negedge clk);
        we    = 1'b0;
    endtask

    task automatic read(input logic [4:0] a, output logic [15:0] d);
        @(negedge clk);
        addr = a;
        we   = 1'b0;
        @(negedge clk);
        d = rdata;
    endtask

    task automatic expect_read(input logic [4:0] a, input logic [15:0] want, inout int failures);
        logic [15:0] got;
        read(a, got);
        if (got !== want) begin
            $display("  address %h reads %h, want %h", a, got, want);
            failures++;
        end
    endtask

    task automatic report(input string name, input int failures);
        if (failures == 0) $display("PASS %s", name);
        else $display("FAIL %s (%0d mismatches)", name, failures);
        errors += failures;
    endtask

    initial begin
        int failures;
        logic [15:0] status;
        logic [4:0]  writes[];

        addr  = 5'd0;
        wdata = 16'd0;
        we    = 1'b0;
        {skew_timed_out, skew_failed, skew_fail, skew_done, skew_busy} = 7'd0;
        {dtc_cal_timed_out, dtc_cal_railed, dtc_cal_converged, dtc_cal_done, dtc_cal_busy} = 5'd0;
        dtc_gain_live = 16'h8000;
        {locked, lock_lost, frequency_ok, phase_ok} = 4'd0;
        ready_timeout = 1'b0;
        frequency_error = 8'd0;
        balance = 8'd0;
        rst_n = 1'b0;
        #25000;
        rst_n = 1'b1;

        // reset values: 15.25, injection, g = 256.0, ki 8, kp 1, skew 4, band 16, fine 128.0,
        // trims 32, dither amplitude 2
        failures = 0;
        expect_read(ADDR_FCW, 16'd15616, failures);
        expect_read(ADDR_MODE, 16'd1, failures);
        expect_read(ADDR_DTC_GAIN, 16'h8000, failures);
        expect_read(ADDR_LOOP_GAIN, 16'h0418, failures);
        expect_read(ADDR_COARSE, 16'd16, failures);
        expect_read(ADDR_FINE, 16'h8000, failures);
        expect_read(ADDR_TRIM0, 16'd32, failures);
        expect_read(ADDR_TRIM1, 16'd32, failures);
        expect_read(ADDR_TRIM2, 16'd32, failures);
        expect_read(ADDR_DITHER, 16'd2, failures);
        expect_read(ADDR_STATUS, 16'h0004, failures);
        expect_read(ADDR_SKEW_CAL, 16'h0000, failures);
        expect_read(ADDR_LOCK, 16'h0000, failures);
        expect_read(ADDR_LOCK_ERROR, 16'h0000, failures);
        expect_read(ADDR_DTC_CAL, 16'h0000, failures);
        expect_read(ADDR_GAIN_LIVE, 16'h8000, failures);
        if (skew_start !== 1'b0 || dtc_cal_start !== 1'b0 || dtc_gain_write !== 1'b0) failures++;
        report("regs_reset_values", failures);

        // fcw limits are inclusive
        failures = 0;
        write(ADDR_FCW, 16'd14336);
        expect_read(ADDR_FCW, 16'd14336, failures);
        write(ADDR_FCW, 16'd16384);
        expect_read(ADDR_FCW, 16'd16384, failures);
        expect_read(ADDR_STATUS, 16'h0004, failures);
        report("regs_fcw_limits_accepted", failures);

        // refused above and below, old value kept, flag sticky until cleared
        failures = 0;
        write(ADDR_FCW, 16'd15616);
        write(ADDR_FCW, 16'd16385);
        expect_read(ADDR_FCW, 16'd15616, failures);
        expect_read(ADDR_STATUS, 16'h0005, failures);
        write(ADDR_FCW, 16'd15000);
        expect_read(ADDR_STATUS, 16'h0005, failures);
        if (fcw !== 16'd15000) failures++;
        write(ADDR_STATUS, 16'h0001);
        expect_read(ADDR_STATUS, 16'h0004, failures);
        write(ADDR_FCW, 16'd14335);
        expect_read(ADDR_FCW, 16'd15000, failures);
        expect_read(ADDR_STATUS, 16'h0005, failures);
        write(ADDR_FCW, 16'hffff);
        expect_read(ADDR_FCW, 16'd15000, failures);
        write(ADDR_FCW, 16'd0);
        expect_read(ADDR_FCW, 16'd15000, failures);
        if (fcw !== 16'd15000) failures++;
        report("regs_fcw_out_of_range_refused", failures);

        // dither amplitude: 3 is the largest, 4 is refused
        failures = 0;
        write(ADDR_STATUS, 16'h0003);
        write(ADDR_DITHER, 16'd3);
        expect_read(ADDR_DITHER, 16'd3, failures);
        expect_read(ADDR_STATUS, 16'h0004, failures);
        write(ADDR_DITHER, 16'd4);
        expect_read(ADDR_DITHER, 16'd3, failures);
        expect_read(ADDR_STATUS, 16'h0006, failures);
        write(ADDR_DITHER, 16'h8001);
        expect_read(ADDR_DITHER, 16'd3, failures);
        if (dither !== 2'd3) failures++;
        write(ADDR_STATUS, 16'h0002);
        expect_read(ADDR_STATUS, 16'h0004, failures);
        write(ADDR_DITHER, 16'd0);
        expect_read(ADDR_DITHER, 16'd0, failures);
        report("regs_dither_out_of_range_refused", failures);

        // other fields and the live values
        failures = 0;
        write(ADDR_MODE, 16'd0);
        write(ADDR_DTC_GAIN, 16'h4d9b);
        write(ADDR_LOOP_GAIN, 16'hf5a3);
        write(ADDR_COARSE, 16'hffe7);
        write(ADDR_FINE, 16'h1280);
        expect_read(ADDR_MODE, 16'd0, failures);
        expect_read(ADDR_DTC_GAIN, 16'h4d9b, failures);
        expect_read(ADDR_LOOP_GAIN, 16'h05a3, failures);
        expect_read(ADDR_COARSE, 16'h0007, failures);
        expect_read(ADDR_FINE, 16'h1280, failures);
        if (injection !== 1'b0 || ki_shift !== 4'h3 || kp_shift !== 4'ha || skew_shift !== 4'h5 ||
            coarse !== 5'h07 || fine !== 16'h1280 || dtc_gain !== 16'h4d9b) failures++;
        expect_read(ADDR_FINE_LIVE, 16'h1234, failures);
        expect_read(ADDR_TRIM01_LIVE, 16'h0605, failures);
        expect_read(ADDR_TRIM2_LIVE, 16'h0007, failures);
        expect_read(ADDR_COUNTS, 16'h0a09, failures);
        expect_read(ADDR_COUNT_ERROR, 16'h003f, failures);
        expect_read(5'h15, 16'h1518, failures);
        expect_read(5'h16, 16'h3c4d, failures);
        expect_read(5'h17, 16'h0000, failures);
        expect_read(5'h1f, 16'h0000, failures);
        report("regs_fields", failures);

        // a trim write raises one pulse, after the preset has taken the new value
        failures = 0;
        @(negedge clk);
        addr  = ADDR_TRIM1;
        wdata = 16'd61;
        we    = 1'b1;
        @(negedge clk);
        we = 1'b0;
        if (trim_write !== 1'b1 || trim1 !== 6'd61) failures++;
        @(negedge clk);
        if (trim_write !== 1'b0) failures++;
        report("regs_trim_write_pulse", failures);

        // a DTC gain write raises one pulse, after the preset has taken the new value; other writes none
        failures = 0;
        @(negedge clk);
        addr  = ADDR_DTC_GAIN;
        wdata = 16'h7654;
        we    = 1'b1;
        @(negedge clk);
        we = 1'b0;
        if (dtc_gain_write !== 1'b1 || dtc_gain !== 16'h7654) failures++;
        @(negedge clk);
        if (dtc_gain_write !== 1'b0) failures++;
        writes = '{ADDR_FCW, ADDR_MODE, ADDR_LOOP_GAIN, ADDR_TRIM0, ADDR_SKEW_CAL, ADDR_DTC_CAL, ADDR_GAIN_LIVE};
        foreach (writes[i]) begin
            @(negedge clk);
            addr  = writes[i];
            wdata = 16'd0;
            we    = 1'b1;
            @(negedge clk);
            we = 1'b0;
            if (dtc_gain_write !== 1'b0) failures++;
        end
        write(ADDR_FCW, 16'd15616);
        write(ADDR_LOOP_GAIN, 16'h0418);
        report("regs_dtc_gain_write_pulse", failures);

        // calibration start: one pulse on bit 0, nothing on other bits; status read back
        failures = 0;
        @(negedge clk);
        addr  = ADDR_SKEW_CAL;
        wdata = 16'hfffe;
        we    = 1'b1;
        @(negedge clk);
        if (skew_start !== 1'b0) failures++;
        wdata = 16'd1;
        @(negedge clk);
        we = 1'b0;
        if (skew_start !== 1'b1) failures++;
        @(negedge clk);
        if (skew_start !== 1'b0) failures++;
        {skew_timed_out, skew_failed, skew_fail, skew_done, skew_busy} = 7'b0000001;
        expect_read(ADDR_SKEW_CAL, 16'h0001, failures);
        {skew_timed_out, skew_failed, skew_fail, skew_done, skew_busy} = 7'b1101110;
        expect_read(ADDR_SKEW_CAL, 16'h006e, failures);
        {skew_timed_out, skew_failed, skew_fail, skew_done, skew_busy} = 7'd0;
        report("regs_skew_cal_start_and_status", failures);

        // gain calibration start: one pulse on bit 0, none from the skew calibration's address;
        // status and live gain read back
        failures = 0;
        @(negedge clk);
        addr  = ADDR_DTC_CAL;
        wdata = 16'hfffe;
        we    = 1'b1;
        @(negedge clk);
        if (dtc_cal_start !== 1'b0) failures++;
        wdata = 16'd1;
        @(negedge clk);
        we = 1'b0;
        if (dtc_cal_start !== 1'b1 || skew_start !== 1'b0) failures++;
        @(negedge clk);
        if (dtc_cal_start !== 1'b0) failures++;
        write(ADDR_SKEW_CAL, 16'd1);
        if (dtc_cal_start !== 1'b0) failures++;
        {dtc_cal_timed_out, dtc_cal_railed, dtc_cal_converged, dtc_cal_done, dtc_cal_busy} = 5'b00001;
        expect_read(ADDR_DTC_CAL, 16'h0001, failures);
        {dtc_cal_timed_out, dtc_cal_railed, dtc_cal_converged, dtc_cal_done, dtc_cal_busy} = 5'b00110;
        expect_read(ADDR_DTC_CAL, 16'h0006, failures);
        {dtc_cal_timed_out, dtc_cal_railed, dtc_cal_converged, dtc_cal_done, dtc_cal_busy} = 5'b11010;
        expect_read(ADDR_DTC_CAL, 16'h001a, failures);
        {dtc_cal_timed_out, dtc_cal_railed, dtc_cal_converged, dtc_cal_done, dtc_cal_busy} = 5'd0;
        dtc_gain_live = 16'h8b3f;
        expect_read(ADDR_GAIN_LIVE, 16'h8b3f, failures);
        expect_read(ADDR_DTC_GAIN, 16'h7654, failures);
        report("regs_dtc_cal_start_and_status", failures);

        // lock status and both signed sums
        failures = 0;
        {locked, frequency_ok, phase_ok} = 3'b111;
        frequency_error = -8'sd1;
        balance = 8'sd37;
        expect_read(ADDR_LOCK, 16'h000d, failures);
        expect_read(ADDR_LOCK_ERROR, 16'h25ff, failures);
        {locked, frequency_ok, phase_ok} = 3'b010;
        frequency_error = 8'sd127;
        balance = -8'sd64;
        expect_read(ADDR_LOCK, 16'h0004, failures);
        expect_read(ADDR_LOCK_ERROR, 16'hc07f, failures);
        report("regs_lock_status", failures);

        // a one-cycle loss is kept through reads and other writes until a one is written to bit 1,
        // and a loss in the cycle of that write is kept
        failures = 0;
        {locked, frequency_ok, phase_ok} = 3'b000;
        @(negedge clk);
        lock_lost = 1'b1;
        @(negedge clk);
        lock_lost = 1'b0;
        for (int n = 0; n < 4; n++) expect_read(ADDR_LOCK, 16'h0002, failures);
        write(ADDR_LOCK, 16'hfffd);
        expect_read(ADDR_LOCK, 16'h0002, failures);
        write(ADDR_STATUS, 16'h0003);
        expect_read(ADDR_LOCK, 16'h0002, failures);
        write(ADDR_LOCK, 16'h0002);
        expect_read(ADDR_LOCK, 16'h0000, failures);
        @(negedge clk);
        addr      = ADDR_LOCK;
        wdata     = 16'h0002;
        we        = 1'b1;
        lock_lost = 1'b1;
        @(negedge clk);
        we        = 1'b0;
        lock_lost = 1'b0;
        expect_read(ADDR_LOCK, 16'h0002, failures);
        write(ADDR_LOCK, 16'h0002);
        expect_read(ADDR_LOCK, 16'h0000, failures);
        report("regs_lock_lost_sticky", failures);

        // accepted writes of the word, the mode and the dither amplitude each raise one pulse for
        // the sequencer; refused ones raise none
        failures = 0;
        write(ADDR_FCW, 16'd15000);
        if (fcw_write !== 1'b1 || mode_write !== 1'b0 || dither_write !== 1'b0) failures++;
        @(negedge clk);
        if (fcw_write !== 1'b0) failures++;
        write(ADDR_FCW, 16'd17000);
        if (fcw_write !== 1'b0 || fcw !== 16'd15000) failures++;
        write(ADDR_MODE, 16'd1);
        if (mode_write !== 1'b1 || fcw_write !== 1'b0) failures++;
        @(negedge clk);
        if (mode_write !== 1'b0) failures++;
        write(ADDR_DITHER, 16'd3);
        if (dither_write !== 1'b1 || dither !== 2'd3) failures++;
        @(negedge clk);
        if (dither_write !== 1'b0) failures++;
        write(ADDR_DITHER, 16'd4);
        if (dither_write !== 1'b0 || dither !== 2'd3) failures++;
        report("regs_sequencer_write_pulses", failures);

        // the regulators' ready time-out: set by the sequencer's pulse, kept, cleared by writing one
        // to bit 4 alone
        failures = 0;
        write(ADDR_STATUS, 16'h0003);
        expect_read(ADDR_STATUS, 16'h0004, failures);
        @(negedge clk);
        ready_timeout = 1'b1;
        @(negedge clk);
        ready_timeout = 1'b0;
        for (int n = 0; n < 4; n++) expect_read(ADDR_STATUS, 16'h0014, failures);
        write(ADDR_STATUS, 16'hffef);
        expect_read(ADDR_STATUS, 16'h0014, failures);
        write(ADDR_STATUS, 16'h0010);
        expect_read(ADDR_STATUS, 16'h0004, failures);
        report("regs_ready_timeout_sticky", failures);

        $display("DONE tb_regs errors=%0d", errors);
        $finish;
    end

endmodule
