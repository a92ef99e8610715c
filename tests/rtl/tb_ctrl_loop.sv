`timescale 1ps/1ps

module tb_ctrl_loop;

    localparam logic [4:0] ADDR_FCW         = 5'h00;
    localparam logic [4:0] ADDR_MODE        = 5'h01;
    localparam logic [4:0] ADDR_DTC_GAIN    = 5'h02;
    localparam logic [4:0] ADDR_STATUS      = 5'h0a;
    localparam logic [4:0] ADDR_SKEW_CAL    = 5'h0b;
    localparam logic [4:0] ADDR_LOCK        = 5'h0c;
    localparam logic [4:0] ADDR_LOCK_ERROR  = 5'h0d;
    localparam logic [4:0] ADDR_DTC_CAL     = 5'h0e;
    localparam logic [4:0] ADDR_GAIN_LIVE   = 5'h0f;
    localparam logic [4:0] ADDR_FINE_LIVE   = 5'h10;
    localparam logic [4:0] ADDR_COUNT_ERROR = 5'h14;

    localparam real T_REF     = 20000.0;
    localparam real DTC_START = 400.0;
    localparam real TAP       = 50.0;

    // closed ring: phase moved by the launched fine word, injection strength, noise
    localparam real RING_PS   = 4.0;
    localparam real BETA      = 0.37;
    localparam real NOISE_PS  = 1.0;
    localparam real WALK_PS   = 0.5;

    logic        clk = 1'b0;
    logic        rstn;
    // the preset start has no settle to wait for
    logic [1:0]  reg_ready = 2'b11;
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

    casinj_ctrl #(.PRESET_START(1'b1)) dut (.*);

    assign analog = {en, cnt_rstn, inj_en, coarse, fine, dsm, dtc_code, pcw, stg,
                     trim0, trim1, trim2, dith0, dith1, dith2};

    output_checks checks (
        .clk    (clk),
        .rstn   (rstn),
        .analog (analog),
        .rdata  (rdata)
    );

    always #10000 clk = ~clk;

    // settings
    int  fcw_word = 15616;
    int  mode = 1;
    int  error_ps = 20;
    int  shift = 37;
    int  offset;
    int  cycles = 400;
    int  closed = 0;
    int  dtc_error = 0;
    int  seed = 1;
    real dtc_step = 1.0;
    real null_word = 128.0;
    real period;
    real third;
    real half_code;

    int errors = 0;

    task automatic report(input string name, input int failures);
        if (failures == 0) $display("PASS %s", name);
        else $display("FAIL %s (%0d mismatches)", name, failures);
        errors += failures;
    endtask

    // ring: stage 0 rises at origin + TAP + m * period, stage 2 a third later, stage 1 two thirds
    real origin;
    bit  ring_set = 1'b0;

    function automatic real stage_offset(input logic [1:0] s);
        case (s)
            2'd0:    return 0.0;
            2'd2:    return 1.0 / 3.0;
            default: return 2.0 / 3.0;
        endcase
    endfunction

    function automatic int count_at(input real t);
        return ((offset + int'($floor((t - origin - TAP) / period))) % 64 + 64) % 64;
    endfunction

    // count captured after refd: the first falling edge of CK[s]; for stage 1 the copy taken on
    // the last falling edge of CK[0] before it
    function automatic int capture(input real refd, input logic [1:0] s);
        real m;
        real fall;
        real copy;
        m    = $ceil((refd - origin - TAP) / period - stage_offset(s) - 0.5);
        fall = origin + TAP + (m + stage_offset(s) + 0.5) * period;
        if (s != 2'd1) return count_at(fall);
        copy = origin + TAP + ($floor((fall - origin - TAP) / period - 0.5) + 0.5) * period;
        return count_at(copy);
    endfunction

    // refd against the nearest rising edge of the selected stage; positive when the ring came first
    function automatic real landing(input real refd, input logic [1:0] s);
        real x;
        x = (refd - origin - TAP) / period - stage_offset(s);
        return (x - $floor(x + 0.5)) * period;
    endfunction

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

    int          edges = 0;
    int          first_track = -1;
    int          misaligned_before = 0;
    int          count_misses = 0;
    int          aim_misses = 0;
    int          inj_misses = 0;
    int          trim_frozen_misses = 0;
    int          trim_wraps = 0;
    bit          trims_moved = 1'b0;
    int          injected_visits = 0;
    int          skipped_visits = 0;
    logic [5:0]  last_trims[3] = '{6'd32, 6'd32, 6'd32};
    real         worst_aim = 0.0;
    int          gain_moves = 0;

    function automatic real normal();
        return $dist_normal(seed, 0, 100000) / 100000.0;
    endfunction

    function automatic real cells_on(input logic [3:0] cells);
        return (cells[0] + cells[1] + cells[2] + cells[3]) / 4.0;
    endfunction

    // without a calibration the DSM sees the preset gain at every edge, from reset on
    always @(clk) begin
        if (!closed && rstn === 1'b1 && dut.modulator.gain !== 16'h8000) gain_moves++;
    end

    // one reference edge: read the launched codes, place refd, answer with cnt and det
    always @(posedge clk) begin
        real        refd;
        real        aim;
        int         captured;
        int         want;
        logic [1:0] s;
        logic [8:0] code;
        logic [5:0] window;
        logic       injecting;
        if (rstn === 1'b1 && cnt_rstn === 1'b1) begin
            s         = stg;
            code      = dtc_code;
            window    = pcw;
            injecting = inj_en;
            refd      = $realtime + DTC_START + code * dtc_step * third / 256.0;
            edges++;
            // edge 1 comes before the settings land, the ring is placed from edge 2 and its counter
            // set shift counts away from the expected count
            if (edges == 2) begin
                origin   = refd - error_ps - TAP - stage_offset(s) * period;
                offset   = ((int'(window) + 2 + shift) % 64 + 64) % 64;
                ring_set = 1'b1;
            end
            if (ring_set && closed)
                origin = origin + RING_PS * (fine + cells_on(dsm) - null_word) + WALK_PS * normal();
            if (ring_set) begin
                captured = capture(refd, s);
                want     = (int'(window) + 2) % 64;
                aim      = landing(refd, s);
                if (aim - error_ps > worst_aim) worst_aim = aim - error_ps;
                if (error_ps - aim > worst_aim) worst_aim = error_ps - aim;
                if (aim - error_ps > half_code || error_ps - aim > half_code) aim_misses++;
                if (edges <= 3 && captured != want) misaligned_before++;
                if (edges >= 4 && captured != want) begin
                    if (count_misses < 5) $display("  edge %0d: cnt %0d, expected %0d", edges, captured, want);
                    count_misses++;
                end
                if (mode == 1 && injecting !== (edges >= 4)) inj_misses++;
                // in fallback INJ_EN is the calibration's bit for this very visit
                #1;
                if (mode == 0 && (injecting !== dut.skew_cal.visit_injected[0] ||
                                  s !== dut.skew_cal.visit_stage[0])) inj_misses++;
                if (mode == 0 && dut.skew_cal.visit_valid[0]) begin
                    if (injecting) injected_visits++;
                    else skipped_visits++;
                end
                if (mode == 1 && (trim0 != 6'd32 || trim1 != 6'd32 || trim2 != 6'd32)) trim_frozen_misses++;
                if (trim0 != 6'd32 || trim1 != 6'd32 || trim2 != 6'd32) trims_moved = 1'b1;
                foreach (last_trims[i]) begin
                    logic [5:0] now;
                    now = i == 0 ? trim0 : (i == 1 ? trim1 : trim2);
                    if (int'(now) - int'(last_trims[i]) > 32 || int'(last_trims[i]) - int'(now) > 32) trim_wraps++;
                    last_trims[i] = now;
                end
                #3499;
                cnt  = 6'(captured);
                snap = 6'(count_at($realtime));
                // the detector is enabled only by a window on its own stage, and so is the pulse
                if (captured == want) det[s] = aim + (closed ? NOISE_PS * normal() : 0.0) > 0.0;
                if (closed && injecting && captured == want) origin = origin + BETA * aim;
            end
        end
    end

    function automatic real percent(input logic [15:0] gain);
        return (real'(gain) / (32768.0 / dtc_step) - 1.0) * 100.0;
    endfunction

    // lock flags and both sums from the registers
    task automatic read_lock(output logic [3:0] flags, output int frequency_error, output int balance);
        logic [15:0] value;
        read(ADDR_LOCK, value);
        flags = value[3:0];
        read(ADDR_LOCK_ERROR, value);
        frequency_error = $signed(value[7:0]);
        balance         = $signed(value[15:8]);
    endtask

    // every cycle of a stretch in injection mode: the gain reaching the modulator holds
    task automatic hold_injection(input int length, input logic [15:0] held, inout int failures);
        for (int n = 0; n < length; n++) begin
            @(negedge clk);
            if (dut.modulator.gain !== held || dut.dtc_gain_live !== held) failures++;
        end
    endtask

    // fallback pull-in, DTC gain calibration interrupted by injection mode, then injection mode and a
    // frequency step that loses lock
    task automatic closed_run;
        logic [15:0] value;
        logic [15:0] held;
        logic [3:0]  flags;
        int          frequency_error;
        int          balance;
        int          failures;
        int          waited;

        @(posedge en);
        write(ADDR_FCW, 16'(fcw_word));
        write(ADDR_MODE, 16'd0);

        // pull-in on the preset gain
        failures = 0;
        repeat (600) @(negedge clk);
        read_lock(flags, frequency_error, balance);
        $display("  after pull-in: flags %b, frequency error %0d, balance %0d", flags, frequency_error, balance);
        if (flags[0] !== 1'b1 || flags[2] !== 1'b1 || flags[3] !== 1'b1) failures++;
        if (frequency_error < -1 || frequency_error > 1 || balance < -32 || balance > 32) failures++;
        read(ADDR_GAIN_LIVE, value);
        if (value !== 16'h8000) failures++;
        report("ctrl_closed_loop_locks", failures);

        // calibration from the preset, held while injection mode is on, finished in fallback
        failures = 0;
        write(ADDR_LOCK, 16'h0002);
        write(ADDR_DTC_CAL, 16'h0001);
        repeat (200) @(negedge clk);
        read(ADDR_DTC_CAL, value);
        if (value[4:0] !== 5'b00001) failures++;
        write(ADDR_MODE, 16'd1);
        @(negedge clk);
        held = dut.dtc_gain_live;
        if (held === 16'h8000) failures++;
        hold_injection(500, held, failures);
        read(ADDR_DTC_CAL, value);
        if (value[4:0] !== 5'b00001) failures++;
        if (failures != 0) $display("  calibration in injection mode: gain %0d, held %0d, status %b", dut.dtc_gain_live,
                                    held, value[4:0]);
        write(ADDR_MODE, 16'd0);
        waited = 0;
        value  = 16'd1;
        while (value[1] !== 1'b1 && waited < 6000) begin
            read(ADDR_DTC_CAL, value);
            waited += 2;
        end
        read(ADDR_GAIN_LIVE, held);
        $display("  gain %0d (%0.2f %% from %0.0f), status %b, %0d cycles after fallback resumed", held,
                 percent(held), 32768.0 / dtc_step, value[4:0], waited);
        if (value[4:0] !== 5'b00110) failures++;
        if (percent(held) > 1.5 || percent(held) < -1.5) failures++;
        read(ADDR_DTC_GAIN, value);
        if (value !== 16'h8000) failures++;
        report("ctrl_dtc_cal_converges", failures);

        // injection mode: a start is ignored and the gain holds
        failures = 0;
        write(ADDR_LOCK, 16'h0002);
        write(ADDR_MODE, 16'd1);
        write(ADDR_DTC_CAL, 16'h0001);
        hold_injection(1000, held, failures);
        read(ADDR_DTC_CAL, value);
        if (value[4:0] !== 5'b00110) failures++;
        read(ADDR_GAIN_LIVE, value);
        if (value !== held) failures++;
        report("ctrl_dtc_gain_frozen_in_injection", failures);

        failures = 0;
        read_lock(flags, frequency_error, balance);
        $display("  injection mode: flags %b, frequency error %0d, balance %0d", flags, frequency_error, balance);
        if (flags !== 4'b1101) failures++;
        if (frequency_error < -1 || frequency_error > 1 || balance < -32 || balance > 32) failures++;
        report("ctrl_lock_held_in_injection", failures);

        // 12 fine LSB of frequency step: the injection holds the edge off its detector's threshold
        failures = 0;
        null_word = null_word + 12.0;
        waited = 0;
        flags  = 4'd0;
        while (flags[1] !== 1'b1 && waited < 600) begin
            read(ADDR_LOCK, value);
            flags = value[3:0];
            waited += 2;
        end
        $display("  lost %0d cycles after the step: flags %b", waited, flags);
        if (flags[1:0] !== 2'b10 || waited < 64) failures++;
        repeat (100) @(negedge clk);
        read(ADDR_LOCK, value);
        if (value[1:0] !== 2'b10) failures++;
        write(ADDR_LOCK, 16'h0002);
        read(ADDR_LOCK, value);
        if (value[1] !== 1'b0) failures++;
        read(ADDR_GAIN_LIVE, value);
        if (value !== held) failures++;
        report("ctrl_lock_lost_sticky", failures);
    endtask

    initial begin
        logic [15:0] value;
        logic [15:0] fine_start;
        logic [15:0] fine_end;
        int          failures;
        int          rise;
        int          tracked;
        logic [3:0]  flags;
        int          frequency_error;
        int          balance;

        void'($value$plusargs("fcw=%d", fcw_word));
        void'($value$plusargs("mode=%d", mode));
        void'($value$plusargs("error_ps=%d", error_ps));
        void'($value$plusargs("shift=%d", shift));
        void'($value$plusargs("closed=%d", closed));
        void'($value$plusargs("dtc_error=%d", dtc_error));
        void'($value$plusargs("seed=%d", seed));
        dtc_step = 1.0 + dtc_error / 100.0;
        // the ring runs fast on the preset fine word
        if (closed) null_word = 128.6;
        // in fallback the calibration lets the loop settle 128 cycles before its first pairs count
        if (mode == 0) cycles = 1000;
        void'($value$plusargs("cycles=%d", cycles));
        period = T_REF * 1024.0 / fcw_word;
        third  = period / 3.0;
        half_code = third / 256.0 / 2.0 + 0.01;
        $display("run fcw %0d mode %0d error %0d ps count shift %0d closed %0d DTC error %0d %%", fcw_word, mode,
                 error_ps, shift, closed, dtc_error);

        rstn  = 1'b0;
        addr  = 5'd0;
        wdata = 16'd0;
        we    = 1'b0;
        det   = 3'b000;
        cnt   = 6'd0;
        snap  = 6'd0;
        #45000;
        rstn = 1'b1;

        if (closed) begin
            closed_run();
            report("ctrl_count_alignment", count_misses + (shift % 64 != 0 && misaligned_before == 0));
        end else begin
            // settings land on the first two rising edges after the launches start
            @(posedge en);
            write(ADDR_FCW, 16'(fcw_word));
            write(ADDR_MODE, 16'(mode));
            // calibration start once tracking; ignored in injection mode
            repeat (6) @(negedge clk);
            write(ADDR_SKEW_CAL, 16'd1);
            if (mode == 1) write(ADDR_DTC_CAL, 16'd1);
            fine_start = 16'h8000;

            repeat (cycles) @(negedge clk);
            read(ADDR_FINE_LIVE, fine_end);
            tracked = edges - 5;
            read(ADDR_COUNT_ERROR, value);

            report("ctrl_count_alignment", count_misses + (value != 16'd0) +
                   (shift % 64 != 0 && misaligned_before == 0));
            $display("  worst landing error against the ring edge %0.2f ps", worst_aim);
            report("ctrl_dsm_lands_on_ring_edge", aim_misses);
            if (mode == 0 && (injected_visits < 20 || skipped_visits < 20)) begin
                $display("  calibrating: %0d injected and %0d skipped visits", injected_visits, skipped_visits);
                inj_misses++;
            end
            report("ctrl_inj_en", inj_misses);

            // integral step 1/256 LSB, one 8.8 unit, a cycle, plus half an LSB of proportional in fallback
            rise = int'(fine_end) - int'(fine_start);
            if (mode == 0) rise = rise - (error_ps > 0 ? 128 : -128);
            failures = 0;
            if (error_ps > 0 && (rise < tracked - 2 || rise > tracked + 2)) failures++;
            if (error_ps < 0 && (rise > 2 - tracked || rise < -tracked - 2)) failures++;
            if (failures != 0) $display("  fine word moved %0d units in %0d tracked edges", rise, tracked);
            report("ctrl_fine_sign", failures);

            read(ADDR_SKEW_CAL, value);
            // the stages step together, so the trims move within the run only at a word whose thirds
            // increment lies in 0.25..0.75, where every stage is visited often
            failures = trim_frozen_misses + trim_wraps;
            if (mode == 0 && (3 * fcw_word) % 1024 >= 256 && (3 * fcw_word) % 1024 <= 768 && !trims_moved) failures++;
            if (mode == 1 && value[1:0] != 2'b00) failures++;
            if (mode == 0 && value[1:0] == 2'b00) failures++;
            report(mode == 1 ? "ctrl_trims_frozen_in_injection" : "ctrl_trims_calibrate_in_fallback", failures);

            read(ADDR_STATUS, value);
            report("ctrl_status_tracking", value[3:2] != 2'b11 || value[1:0] != 2'b00);


            // the ring runs at exactly N and its detector reads one side only
            read_lock(flags, frequency_error, balance);
            failures = 0;
            if (flags !== 4'b0100 || frequency_error < -1 || frequency_error > 1) failures++;
            if (balance != (error_ps > 0 ? 64 : -64)) failures++;
            if (failures != 0) $display("  flags %b, frequency error %0d, balance %0d", flags, frequency_error, balance);
            report("ctrl_lock_status", failures);

            read(ADDR_GAIN_LIVE, value);
            failures = gain_moves + (value !== 16'h8000);
            read(ADDR_DTC_CAL, value);
            if (value[4:0] !== 5'd0) failures++;
            report("ctrl_dtc_gain_preset", failures);
        end

        checks.summary();
        $display("DONE tb_ctrl_loop errors=%0d", errors);
        $finish;
    end

endmodule
