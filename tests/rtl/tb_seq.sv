`timescale 1ps/1ps

module tb_seq #(
    // cycles from EN to the regulators' ready, the slowest start measured so far (7.2 us at ss_cold)
    parameter int READY_CYCLES = 362
);

    localparam logic [4:0] ADDR_FCW        = 5'h00;
    localparam logic [4:0] ADDR_MODE       = 5'h01;
    localparam logic [4:0] ADDR_DITHER     = 5'h09;
    localparam logic [4:0] ADDR_STATUS     = 5'h0a;
    localparam logic [4:0] ADDR_DTC_CAL    = 5'h0e;
    localparam logic [4:0] ADDR_LOCK       = 5'h0c;
    localparam logic [4:0] ADDR_GAIN_LIVE  = 5'h0f;
    localparam logic [4:0] ADDR_SEQUENCE   = 5'h15;
    localparam logic [4:0] ADDR_COMPANION  = 5'h16;

    localparam logic [3:0] SETTLING  = 4'd0;
    localparam logic [3:0] SEARCHING = 4'd1;
    localparam logic [3:0] ACQUIRING = 4'd3;
    localparam logic [3:0] LOCKING   = 4'd4;
    localparam logic [3:0] GAIN_CAL  = 4'd5;
    localparam logic [3:0] SKEW_CAL  = 4'd6;
    localparam logic [3:0] RUNNING   = 4'd8;
    localparam logic [3:0] HOPPING   = 4'd9;

    localparam real T_REF     = 20000.0;
    localparam real DTC_START = 400.0;

    // ring: 32 bands 2.75 % apart, band 16 centred on 747 MHz, fine 150 ppm a code of the period,
    // so adjacent bands overlap by 29 % of a fine span
    localparam real CENTRE_PS  = 1.0e6 / 747.0;
    localparam real BAND_STEP  = 1.0275;
    localparam real FINE_PPM   = 150.0e-6;

    // injection and detector as in the closed loop of tb_ctrl_loop, with the trim moving the
    // injection's zero-correction point as in tb_skew_cal, beta from the characterisation at tt and
    // the detector's clock moved by its dither code
    localparam real BETA      = 0.575;
    localparam real DITHER_PS = 2.0;
    localparam real NOISE_PS  = 1.0;
    localparam real WALK_PS   = 0.5;
    localparam real TRIM_LSB  = 1.5;

    logic        clk = 1'b0;
    logic        rstn;
    logic [1:0]  reg_ready = 2'b00;
    logic [4:0]  addr;
    logic [15:0] wdata;
    logic        we;
    logic [15:0] rdata;
    logic [2:0]  det;
    logic [5:0]  cnt;
    logic [5:0]  snap;
    logic        en;
    logic        cnt_rstn;
    logic        inj_en;
    logic [4:0]  coarse;
    logic [7:0]  fine;
    logic [3:0]  dsm;
    logic [8:0]  dtc_code;
    logic [5:0]  pcw;
    logic [1:0]  stg;
    logic [5:0]  trim0;
    logic [5:0]  trim1;
    logic [5:0]  trim2;
    logic [2:0]  dith0;
    logic [2:0]  dith1;
    logic [2:0]  dith2;
    logic [63:0] analog;

    casinj_ctrl #(.PRESET_START(1'b0)) dut (.*);

    assign analog = {en, cnt_rstn, inj_en, coarse, fine, dsm, dtc_code, pcw, stg,
                     trim0, trim1, trim2, dith0, dith1, dith2};

    output_checks checks (
        .clk    (clk),
        .rstn   (rstn),
        .analog (analog),
        .rdata  (rdata)
    );

    always #10000 clk = ~clk;

    int  errors = 0;
    int  seed = 11;
    real lsb_ps = 1.0e6 / 762.5 / 3.0 / 256.0;
    bit  dead_dtc = 1'b0;
    real slow = 1.0;
    real null_code[3] = '{29.0, 36.0, 33.0};
    bit  dead_pulse[3] = '{1'b0, 1'b0, 1'b0};

    task automatic report(input string name, input int failures);
        if (failures == 0) $display("PASS %s", name);
        else $display("FAIL %s (%0d mismatches)", name, failures);
        errors += failures;
    endtask

    function automatic real normal();
        return $dist_normal(seed, 0, 100000) / 100000.0;
    endfunction

    function automatic real band_centre(input int b);
        return CENTRE_PS * (BAND_STEP ** (b - 16));
    endfunction

    function automatic real period_of(input logic [4:0] b, input logic [7:0] f, input logic [3:0] cells);
        real x;
        x = f + (cells[0] + cells[1] + cells[2] + cells[3]) / 4.0 - 127.5;
        return slow * band_centre(b) * (1.0 + FINE_PPM * x);
    endfunction

    // the band whose centre frequency lies nearest the channel's
    function automatic int nearest_band(input int word);
        real f;
        int  best;
        f    = word / 1024.0 * 50.0e-6;
        best = 0;
        for (int b = 1; b < 32; b++)
            if ((1.0 / (slow * band_centre(b)) - f) ** 2 < (1.0 / (slow * band_centre(best)) - f) ** 2) best = b;
        return best;
    endfunction

    // fine code that puts band b on the word
    function automatic real ideal_fine(input int b, input int word);
        return 127.5 + (T_REF * 1024.0 / word / (slow * band_centre(b)) - 1.0) / FINE_PPM;
    endfunction

    // ring phase in cycles, stage 0 rising at whole cycles; the period follows the launched codes
    real phase_at = 0.0;
    real time_at = 0.0;
    real period = 1333.0;
    int  offset = 0;

    function automatic real phase(input real t);
        return phase_at + (t - time_at) / period;
    endfunction

    function automatic real stage_offset(input logic [1:0] s);
        case (s)
            2'd0:    return 0.0;
            2'd2:    return 1.0 / 3.0;
            default: return 2.0 / 3.0;
        endcase
    endfunction

    function automatic int count_of(input real x);
        return ((offset + int'($floor(x))) % 64 + 64) % 64;
    endfunction

    // count after refd on the selected stage's falling edge, for stage 1 the copy from CK[0]
    function automatic int capture(input real refd, input logic [1:0] s);
        real m;
        real fall;
        m    = $ceil(phase(refd) - stage_offset(s) - 0.5);
        fall = m + stage_offset(s) + 0.5;
        if (s != 2'd1) return count_of(fall);
        return count_of($floor(fall - 0.5) + 0.5);
    endfunction

    // refd against the nearest rising edge of the stage, in ps; positive when the ring came first
    function automatic real landing(input real refd, input logic [1:0] s);
        real x;
        x = phase(refd) - stage_offset(s);
        return (x - $floor(x + 0.5)) * period;
    endfunction

    function automatic real dither_of(input logic [1:0] s);
        case (s)
            2'd0:    return DITHER_PS * (dith0 - 3.5);
            2'd1:    return DITHER_PS * (dith1 - 3.5);
            default: return DITHER_PS * (dith2 - 3.5);
        endcase
    endfunction

    function automatic logic [5:0] trim_of(input logic [1:0] s);
        case (s)
            2'd0:    return trim0;
            2'd1:    return trim1;
            default: return trim2;
        endcase
    endfunction

    // regulators' ready, low while EN is low; each bit rises its own count of reference cycles after EN
    // (-1 never), away from the clock edges, since it is asynchronous to REF
    int ready_after[2] = '{READY_CYCLES, READY_CYCLES};
    int since_enable = 0;

    always @(posedge clk) begin
        since_enable = en === 1'b1 ? since_enable + 1 : 0;
        #7300;
        for (int b = 0; b < 2; b++)
            reg_ready[b] = en === 1'b1 && ready_after[b] >= 0 && since_enable >= ready_after[b];
    end

    // new codes take effect on the falling edge that launches them
    always @(negedge clk) begin
        #1;
        phase_at = phase($realtime);
        time_at  = $realtime;
        if (rstn === 1'b1 && en === 1'b1) period = period_of(coarse, fine, dsm);
    end

    // one reference edge: delayed edge, count capture, detector, injection
    int  edges = 0;
    real worst_aim = 0.0;

    always @(posedge clk) begin
        real        refd;
        real        aim;
        real        now;
        int         captured;
        int         want;
        logic [1:0] s;
        if (rstn === 1'b1 && cnt_rstn === 1'b1) begin
            edges++;
            now      = $realtime;
            s        = stg;
            refd     = now + DTC_START + (dead_dtc ? 200.0 : dtc_code * lsb_ps);
            captured = capture(refd, s);
            want     = (int'(pcw) + 2) % 64;
            aim      = landing(refd, s);
            if (captured == want && inj_en && !dead_pulse[s]) begin
                phase_at = phase_at - BETA * (aim + TRIM_LSB * (trim_of(s) - null_code[s])) / period;
            end
            phase_at = phase_at + WALK_PS * normal() / period;
            #3500;
            cnt  = 6'(captured);
            snap = 6'(count_of(phase(now)));
            if (captured == want) det[s] = aim + dither_of(s) + NOISE_PS * normal() > 0.0;
        end
    end

    task automatic write(input logic [4:0] a, input logic [15:0] d);
        addr  = a;
        wdata = d;
        we    = 1'b1;
        @(negedge clk);
        we = 1'b0;
    endtask

    task automatic read(input logic [4:0] a, output logic [15:0] d);
        @(negedge clk);
        addr = a;
        @(negedge clk);
        d = rdata;
    endtask

    // reset, a random ring phase and counter state, the channel written while the supplies settle
    task automatic cold_start(input int word);
        rstn  = 1'b0;
        addr  = 5'd0;
        wdata = 16'd0;
        we    = 1'b0;
        det   = 3'b000;
        cnt   = 6'd0;
        snap  = 6'd0;
        phase_at = $dist_uniform(seed, 0, 999) / 1000.0;
        offset   = $dist_uniform(seed, 0, 63);
        period   = period_of(5'd16, 8'd128, 4'd0);
        #25000;
        rstn = 1'b1;
        @(posedge en);
        @(negedge clk);
        write(ADDR_FCW, 16'(word));
    endtask

    // reference cycles of each state from the release of reset to the first injected launch, the
    // states after the calibration (the move to the channel) counted apart
    localparam int STATES = 10;

    string state_names[STATES] = '{"settling", "searching", "choosing", "acquiring", "locking",
                                   "gain calibration", "skew calibration", "scaling", "running", "hopping"};

    int spent[2 * STATES];

    task automatic time_cold_start(input int word, output int total);
        int after;
        foreach (spent[i]) spent[i] = 0;
        rstn  = 1'b0;
        addr  = 5'd0;
        wdata = 16'd0;
        we    = 1'b0;
        det   = 3'b000;
        cnt   = 6'd0;
        snap  = 6'd0;
        // the phase is taken from now, so that a seed's start does not depend on how long the seed
        // before it ran
        phase_at = $dist_uniform(seed, 0, 999) / 1000.0;
        time_at  = $realtime;
        offset   = $dist_uniform(seed, 0, 63);
        period   = period_of(5'd16, 8'd128, 4'd0);
        #25000;
        @(negedge clk);
        rstn  = 1'b1;
        total = 0;
        after = 0;
        while ((inj_en !== 1'b1 || dut.sequence_state !== RUNNING) && total < 20000) begin
            // the channel is written while the supplies settle
            if (total == 4) write(ADDR_FCW, 16'(word));
            else @(negedge clk);
            #1;
            total++;
            if (dut.sequence_state == 4'd7) after = 1;
            if (dut.sequence_state < STATES) spent[dut.sequence_state + after * STATES]++;
        end
    endtask

    task automatic wait_state(input logic [3:0] wanted, input int limit, output int waited);
        waited = 0;
        while (dut.sequence_state !== wanted && waited < limit) begin
            @(negedge clk);
            waited++;
        end
    endtask

    // every launch over a stretch: injection on, no new acquisition and no window off frequency,
    // then lock reported at its end; windows lost on phase balance alone are counted and printed
    task automatic hold_injection(input int length, inout int failures);
        int off;
        int unlocked;
        off = 0;
        unlocked = 0;
        for (int n = 0; n < length; n++) begin
            @(negedge clk);
            #1;
            if (inj_en !== 1'b1 || dut.sequence_state !== RUNNING) off++;
            if (dut.lock_lost && !dut.frequency_ok) off++;
            if (dut.locked !== 1'b1) unlocked++;
        end
        $display("  %0d of %0d launches without injection or off frequency, %0d without lock, locked %b at the end",
                 off, length, unlocked, dut.locked);
        failures += off != 0 || dut.locked !== 1'b1;
    endtask

    // search and companion: channel, known companion word
    int search_words[]    = '{14336, 15616, 16384, 15340, 15424, 15486, 15529, 15592, 15677, 14930, 16195};
    int channel_words[]   = '{14336, 15616, 16384, 15361, 16383, 15376, 15872, 14436};
    int companion_words[] = '{14422, 15615, 16298, 15446, 16298, 15446, 15854, 14436};

    initial begin
        logic [15:0] value;
        int          failures;
        int          waited;
        int          band;
        int          hop_band;
        int          left;
        real         handed;
        real         ideal;
        logic [15:0] gain_cal;
        logic [15:0] gain_scaled;
        int          want_gain;
        real         ideal_gain;
        int          inj_during_hop;
        bit          scaling_seen;
        int          events[5];
        int          stale;
        logic [3:0]  restart_states[] = '{SEARCHING, ACQUIRING, LOCKING, GAIN_CAL, SKEW_CAL, RUNNING};
        int          sweep_word;
        int          totals[20];
        int          sweep_spent[2 * STATES];
        string       line;

        void'($value$plusargs("seed=%d", seed));

        // cold start over seeds 11 to 30 at one word: each state's cycles, the median and the worst
        if ($value$plusargs("sweep=%d", sweep_word)) begin
            failures = 0;
            foreach (sweep_spent[i]) sweep_spent[i] = 0;
            for (int r = 0; r < 20; r++) begin
                seed = 11 + r;
                time_cold_start(sweep_word, totals[r]);
                if (totals[r] >= 20000 || dut.cal_fail !== 1'b0) failures++;
                foreach (spent[i]) sweep_spent[i] += spent[i];
                line = $sformatf("  seed %0d: %0d cycles to injection, cal_fail %b (trims %0d %0d %0d, failed %b):", 11 + r,
                                 totals[r], dut.cal_fail, dut.trim0_next, dut.trim1_next, dut.trim2_next, dut.skew_failed);
                for (int i = 0; i < 2 * STATES; i++)
                    if (spent[i] != 0) line = {line, $sformatf(" %s%s %0d", i >= STATES ? "move " : "",
                                                               state_names[i % STATES], spent[i])};
                $display("%s", line);
            end
            for (int i = 0; i < 20; i++)
                for (int j = i + 1; j < 20; j++)
                    if (totals[j] < totals[i]) begin
                        waited    = totals[i];
                        totals[i] = totals[j];
                        totals[j] = waited;
                    end
            $display("  fcw %0d (15 + %0d/1024): median %0.1f, worst %0d reference cycles from reset to injection",
                     sweep_word, sweep_word - 15360, (totals[9] + totals[10]) / 2.0, totals[19]);
            line = "  mean cycles a state:";
            for (int i = 0; i < 2 * STATES; i++)
                if (sweep_spent[i] != 0) line = {line, $sformatf(" %s%s %0.1f", i >= STATES ? "move " : "",
                                                                 state_names[i % STATES], sweep_spent[i] / 20.0)};
            $display("%s", line);
            if (totals[19] >= 3600) failures++;
            report($sformatf("seq_cold_start_15_%0d_1024", sweep_word - 15360), failures);
            $display("DONE tb_seq errors=%0d", errors);
            $finish;
        end

        // reset with unknown inputs
        rstn  = 1'b0;
        addr  = 'x;
        wdata = 'x;
        we    = 'x;
        det   = 'x;
        cnt   = 'x;
        snap  = 'x;
        #45000;
        failures = 0;
        if (inj_en !== 1'b0 || en !== 1'b0 || coarse !== 5'd16 || fine !== 8'd128 || $isunknown(analog)) failures++;
        report("seq_reset_values", failures);

        // band search: the nearest centre for channels 0.1 to 0.9 of a band step above one
        failures = 0;
        foreach (search_words[i]) begin
            cold_start(search_words[i]);
            wait_state(ACQUIRING, 2000, waited);
            band = nearest_band(search_words[i]);
            $display("  fcw %0d: band %0d, nearest %0d, search done %0d cycles after the write", search_words[i],
                     dut.band, band, waited);
            if (dut.band != band || waited >= 2000) failures++;
        end
        report("seq_band_search_nearest", failures);

        // companion words toward the band centre, known answers
        failures = 0;
        foreach (channel_words[i]) begin
            cold_start(channel_words[i]);
            wait_state(ACQUIRING, 2000, waited);
            read(ADDR_COMPANION, value);
            $display("  channel %0d: companion %0d, want %0d, thirds increment %0d/1024", channel_words[i], value,
                     companion_words[i], (3 * value) % 1024);
            if (value != companion_words[i]) failures++;
            if (int'(value) - channel_words[i] > 204 || channel_words[i] - int'(value) > 204) failures++;
        end
        report("seq_companion_known_answers", failures);

        // acquisition from mid-code to the hand-over, then bang-bang lock
        failures = 0;
        cold_start(15616);
        wait_state(LOCKING, 3000, waited);
        handed = dut.fine_word / 256.0;
        ideal  = ideal_fine(dut.band, 15616);
        $display("  band %0d, fine word %0.2f handed over, ideal %0.2f, %0d cycles after the write", dut.band, handed,
                 ideal, waited);
        if (waited >= 3000 || handed - ideal > 1.5 || ideal - handed > 1.5) failures++;
        wait_state(GAIN_CAL, 2000, waited);
        read(ADDR_LOCK, value);
        $display("  lock %0d cycles after the hand-over, lock flags %b", waited, value[3:0]);
        if (waited >= 2000 || value[0] !== 1'b1) failures++;
        report("seq_acquisition_hands_over_to_lock", failures);

        // cold start at 15 + 1/1024: both calibrations at the companion word, the coarse skew steps
        // beside the gain calibration, then the channel and injection
        failures = 0;
        cold_start(15361);
        wait_state(GAIN_CAL, 4000, waited);
        scaling_seen = 1'b0;
        if (dut.fcw_live !== 16'd15446 || dut.injection_live !== 1'b0) failures++;
        foreach (events[i]) events[i] = -1;
        while (dut.sequence_state !== RUNNING && waited < 60000) begin
            @(negedge clk);
            waited++;
            if (dut.dtc_cal_busy && events[0] < 0) events[0] = waited;
            if (dut.skew_busy && events[1] < 0) events[1] = waited;
            if (dut.dtc_cal_done && events[2] < 0) events[2] = waited;
            if (dut.skew_done && events[3] < 0) events[3] = waited;
            if (dut.fcw_live == 16'd15361 && events[4] < 0) events[4] = waited;
            if (dut.sequence_state == 4'd7 && !scaling_seen) begin
                gain_cal     = dut.dtc_gain_live;
                scaling_seen = 1'b1;
            end
        end
        $display("  gain calibration %0d to %0d, skew calibration %0d to %0d, channel at %0d, running at %0d",
                 events[0], events[2], events[1], events[3], events[4], waited);
        $display("  gain calibration converged %b, skew calibration failed %b timed out %b, trims %0d %0d %0d",
                 dut.dtc_cal_converged, dut.skew_failed, dut.skew_timed_out, trim0, trim1, trim2);
        if (events[0] < 0 || events[1] != events[0] || events[2] <= events[0] || events[3] <= events[2] ||
            events[4] <= events[3]) failures++;
        if (dut.cal_fail !== 1'b0) failures++;
        repeat (4) @(negedge clk);
        gain_scaled = dut.dtc_gain_live;
        want_gain   = (int'(gain_cal) * 15446 + 15361 / 2) / 15361;
        ideal_gain  = 1.0e6 / (15361 / 1024.0 * 50.0) / 3.0 / lsb_ps * 128.0;
        $display("  gain %0d at the companion, %0d at the channel (%0d by N_cal/N), ideal %0.0f", gain_cal,
                 gain_scaled, want_gain, ideal_gain);
        if (gain_scaled != want_gain) failures++;
        if (gain_scaled > ideal_gain * 1.02 || gain_scaled < ideal_gain * 0.98) failures++;
        hold_injection(600, failures);
        report("seq_calibration_order_and_injection_on", failures);

        // a ring 2.4 % slower slips the count and rails the fine code at 0 in the new acquisition:
        // one band down, injection off until lock again; the ring stays slow from here on
        failures = 0;
        band = dut.band;
        slow = 1.024;
        inj_during_hop = 0;
        waited = 0;
        while (dut.sequence_state !== HOPPING && waited < 4000) begin
            @(negedge clk);
            waited++;
        end
        hop_band = dut.band;
        #1;
        if (inj_en !== 1'b0) inj_during_hop++;
        waited = 0;
        while (dut.sequence_state !== RUNNING && waited < 4000) begin
            @(negedge clk);
            #1;
            waited++;
            if (inj_en !== 1'b0 && dut.sequence_state !== RUNNING) inj_during_hop++;
        end
        $display("  band %0d to %0d, running again after %0d cycles, %0d launches injected meanwhile", band,
                 hop_band, waited, inj_during_hop);
        if (hop_band != band - 1 || waited >= 4000 || inj_during_hop != 0) failures++;
        hold_injection(600, failures);
        report("seq_fine_rail_hops_one_band", failures);

        // mode and dither writes go through the sequencer: injection off first
        failures = 0;
        wait_state(RUNNING, 4000, waited);
        repeat (100) @(negedge clk);
        write(ADDR_MODE, 16'd0);
        #1;
        if (inj_en !== 1'b1) failures++;
        @(negedge clk);
        #1;
        if (inj_en !== 1'b0) failures++;
        repeat (20) @(negedge clk);
        if (inj_en !== 1'b0) failures++;
        write(ADDR_MODE, 16'd1);
        repeat (10) @(negedge clk);
        if (inj_en !== 1'b1) failures++;
        write(ADDR_DITHER, 16'd1);
        waited = 0;
        while (dut.dither_live !== 2'd1 && waited < 20) begin
            #1;
            if (dut.injection_live !== 1'b0 && waited > 0) failures++;
            @(negedge clk);
            waited++;
        end
        if (dut.dither_live !== 2'd1) failures++;
        repeat (10) @(negedge clk);
        if (inj_en !== 1'b1) failures++;
        report("seq_mode_and_dither_writes_injection_off_first", failures);

        // a new word mid-run: injection off at the next launch, then a new band search
        failures = 0;
        write(ADDR_FCW, 16'd15872);
        @(negedge clk);
        #1;
        if (inj_en !== 1'b0 || dut.sequence_state !== SEARCHING) failures++;
        wait_state(RUNNING, 60000, waited);
        $display("  running at 15872 after %0d cycles, band %0d, companion %0d, cal_fail %b", waited, dut.band,
                 dut.companion, dut.cal_fail);
        if (waited >= 60000 || dut.band != nearest_band(15872) || dut.fcw_live !== 16'd15872) failures++;
        hold_injection(600, failures);
        report("seq_fcw_write_restarts_through_sequencer", failures);

        // a DTC that ignores its code gives the gain calibration nothing: cal_fail, fallback kept
        failures = 0;
        slow     = 1.0;
        dead_dtc = 1'b1;
        cold_start(15616);
        wait_state(RUNNING, 60000, waited);
        read(ADDR_DTC_CAL, value);
        $display("  running after %0d cycles, DTC calibration status %b, cal_fail %b", waited, value[4:0], dut.cal_fail);
        if (waited >= 60000 || dut.cal_fail !== 1'b1) failures++;
        read(ADDR_SEQUENCE, value);
        if (value[4] !== 1'b1) failures++;
        for (int n = 0; n < 300; n++) begin
            @(negedge clk);
            #1;
            if (inj_en !== 1'b0 || dut.injection_live !== 1'b0) failures++;
        end
        read(ADDR_LOCK, value);
        if (value[0] !== 1'b1) failures++;
        report("seq_cal_fail_keeps_fallback", failures);
        dead_dtc = 1'b0;

        // a dead pulse generator on stage 1: its check fails after the recentred round, so cal_fail
        // and fallback mode, with no trim wrapped
        failures = 0;
        dead_pulse[1] = 1'b1;
        cold_start(15616);
        wait_state(RUNNING, 20000, waited);
        $display("  running after %0d cycles, cal_fail %b, skew failed %b, trims %0d %0d %0d", waited, dut.cal_fail,
                 dut.skew_failed, trim0, trim1, trim2);
        if (waited >= 20000 || dut.cal_fail !== 1'b1 || dut.skew_failed[1] !== 1'b1) failures++;
        for (int n = 0; n < 300; n++) begin
            @(negedge clk);
            #1;
            if (inj_en !== 1'b0 || dut.injection_live !== 1'b0) failures++;
        end
        report("seq_dead_pulse_keeps_fallback", failures);
        dead_pulse[1] = 1'b0;

        // a word written in each state: no injected visit of the old search after the write, and the
        // new word reaches running
        failures = 0;
        foreach (restart_states[i]) begin
            cold_start(15616);
            wait_state(restart_states[i], 20000, waited);
            // some way into the state, so that a calibration is under way
            repeat (restart_states[i] == SKEW_CAL ? 150 : 20) @(negedge clk);
            stale = 0;
            write(ADDR_FCW, 16'd15701);
            waited = 0;
            while (dut.sequence_state !== GAIN_CAL && waited < 20000) begin
                #1;
                // the calibrations return to idle two cycles after the write
                if (dut.skew_inject !== 1'b0 || (waited >= 2 && (dut.skew_busy || dut.dtc_cal_busy))) stale++;
                @(negedge clk);
                waited++;
            end
            wait_state(RUNNING, 20000, waited);
            $display("  write in state %0d: %0d launches injected or calibrations busy before the new gain calibration, running at %0d after %0d cycles, cal_fail %b",
                     restart_states[i], stale, dut.fcw_live, waited, dut.cal_fail);
            if (stale != 0 || dut.fcw_live !== 16'd15701 || waited >= 20000) failures++;
        end
        report("seq_word_write_in_each_state", failures);

        // 15.25 calibrates at 15 + 255/1024, one word away: the word moves under the tracking loop
        // with no new acquisition, the gain is scaled beside it, lock is reported afresh, and
        // injection holds
        failures = 0;
        cold_start(15616);
        wait_state(4'd7, 20000, waited);
        gain_cal = dut.dtc_gain_live;
        waited = 0;
        stale  = 0;
        while (dut.sequence_state !== RUNNING && waited < 2000) begin
            @(negedge clk);
            waited++;
            if (dut.sequence_state === ACQUIRING || dut.restart !== 1'b0) stale++;
        end
        repeat (4) @(negedge clk);
        want_gain = (int'(gain_cal) * 15615 + 15616 / 2) / 15616;
        $display("  companion %0d, running at %0d after %0d cycles, %0d cycles acquiring or restarted, gain %0d (%0d by N_cal/N), cal_fail %b",
                 dut.companion, dut.fcw_live, waited, stale, dut.dtc_gain_live, want_gain, dut.cal_fail);
        if (dut.companion !== 16'd15615 || dut.fcw_live !== 16'd15616 || waited >= 2000 || stale != 0 ||
            dut.cal_fail !== 1'b0 || dut.dtc_gain_live !== 16'(want_gain)) failures++;
        hold_injection(600, failures);
        report("seq_one_word_move_holds_injection", failures);

        // ready late, the reference regulator's at 300 cycles and the ring's at 600: the start waits for
        // both and goes on, with no time-out flagged
        failures = 0;
        ready_after = '{600, 300};
        cold_start(15616);
        while (dut.sequence_state === SETTLING && since_enable < 2000) @(negedge clk);
        left = since_enable;
        read(ADDR_STATUS, value);
        $display("  settling left %0d cycles after EN, time-out flag %b", left, value[4]);
        if (left < 600 || left > 604 || value[4] !== 1'b0) failures++;
        wait_state(RUNNING, 20000, waited);
        read(ADDR_STATUS, value);
        $display("  running after %0d cycles more, cal_fail %b, time-out flag %b", waited, dut.cal_fail, value[4]);
        if (waited >= 20000 || dut.cal_fail !== 1'b0 || value[4] !== 1'b0) failures++;
        report("seq_ready_late", failures);

        // ready never: the time-out is flagged and the start goes on; a one written to the flag clears it
        failures = 0;
        ready_after = '{-1, -1};
        cold_start(15616);
        while (dut.sequence_state === SETTLING && since_enable < 2000) @(negedge clk);
        left = since_enable;
        read(ADDR_STATUS, value);
        $display("  settling left %0d cycles after EN, time-out flag %b", left, value[4]);
        if (left < 995 || left > 1005 || value[4] !== 1'b1) failures++;
        wait_state(RUNNING, 20000, waited);
        read(ADDR_STATUS, value);
        $display("  running after %0d cycles more, cal_fail %b, time-out flag %b", waited, dut.cal_fail, value[4]);
        if (waited >= 20000 || dut.cal_fail !== 1'b0 || value[4] !== 1'b1) failures++;
        write(ADDR_STATUS, 16'h0010);
        read(ADDR_STATUS, value);
        if (value[4] !== 1'b0) failures++;
        report("seq_ready_never", failures);
        ready_after = '{READY_CYCLES, READY_CYCLES};

        checks.summary();
        $display("DONE tb_seq errors=%0d", errors);
        $finish;
    end

endmodule
