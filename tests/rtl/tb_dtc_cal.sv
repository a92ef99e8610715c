`timescale 1ps/1ps

module tb_dtc_cal;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        load;
    logic [15:0] preset;
    logic        start;
    logic        enable;
    logic        follow = 1'b0;
    logic        hold = 1'b0;
    logic [1:0]  stage;
    logic [9:0]  residue;
    logic        early;
    logic [15:0] gain;
    logic        busy;
    logic        done;
    logic        converged;
    logic        railed;
    logic        timed_out;
    logic        recorded;

    casinj_dtc_cal dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .load      (load),
        .preset    (preset),
        .start     (start),
        .abort     (1'b0),
        .enable    (enable),
        .follow    (follow),
        .hold      (hold),
        .stage     (stage),
        .residue   (residue),
        .early     (early),
        .gain      (gain),
        .busy      (busy),
        .done      (done),
        .converged (converged),
        .railed    (railed),
        .timed_out (timed_out),
        .recorded  (recorded)
    );

    // reset gain given as a parameter, never loaded
    logic [15:0] reset_gain;
    logic        reset_busy;
    logic        reset_done;
    logic        reset_converged;
    logic        reset_railed;
    logic        reset_timed_out;

    casinj_dtc_cal #(.GAIN_RESET(16'h5a40)) dut_reset (
        .clk       (clk),
        .rst_n     (rst_n),
        .load      (1'b0),
        .preset    (preset),
        .start     (1'b0),
        .abort     (1'b0),
        .enable    (enable),
        .follow    (1'b0),
        .hold      (1'b0),
        .stage     (stage),
        .residue   (residue),
        .early     (early),
        .gain      (reset_gain),
        .busy      (reset_busy),
        .done      (reset_done),
        .converged (reset_converged),
        .railed    (reset_railed),
        .timed_out (reset_timed_out),
        .recorded  ()
    );

    // the modulator forms the codes from the calibration's gain
    logic [15:0] fcw = 16'd15616;
    logic [5:0]  pcw;
    logic [5:0]  expected;
    logic [8:0]  code;
    logic [9:0]  loop_residue;
    logic [1:0]  flight_stage;
    logic [5:0]  count_error;

    casinj_dsm modulator (
        .clk          (clk),
        .rst_n        (rst_n),
        .fcw          (fcw),
        .gain         (gain),
        .align        (1'b0),
        .cnt          (6'd0),
        .stage        (stage),
        .pcw          (pcw),
        .expected     (expected),
        .code         (code),
        .residue      (loop_residue),
        .flight_stage (flight_stage),
        .count_error  (count_error)
    );

    // the residue comes from the modulator, or from the bench for the known-answer cases
    bit         manual = 1'b0;
    logic [9:0] manual_residue = 10'd0;
    logic       manual_early = 1'b0;
    logic       loop_early;

    assign residue = manual ? manual_residue : loop_residue;
    assign early   = manual ? manual_early : loop_early;

    always #10000 clk = ~clk;

    int errors = 0;

    // fallback loop around the ring's lead (positive: ring early) as in tb_skew_cal: bang-bang
    // proportional step and integral, the decision read at the next edge and the word launched on
    // the falling edge after it. The reference edge is delayed by code * lsb_ps against a target of
    // (1 - r) thirds, so a gain error leaves a pattern that follows the residue
    localparam real PROPORTIONAL = 1.0;
    localparam real INTEGRAL     = PROPORTIONAL / 128.0;

    real third_ps = 437.2;
    real lsb_ps   = 1.1;
    real detector_offset[3] = '{0.0, 0.0, 0.0};
    real skew_offset[3] = '{0.0, 0.0, 0.0};
    real beta = 0.575;
    bit  injecting = 1'b0;
    real error_low = 1.0e9;
    real error_high = -1.0e9;
    real noise_ps = 2.0;
    real walk_ps  = 1.0;
    bit  dead_dtc = 1'b0;
    int  stuck = -1;
    int  seed = 1;
    real lead = 0.0;
    real drift = 0.0;
    real word_before = 0.0;
    real pending = 0.0;
    real worst_error = 0.0;

    function automatic real normal();
        return $dist_normal(seed, 0, 100000) / 100000.0;
    endfunction

    function automatic real ideal_gain();
        return third_ps / lsb_ps * 128.0;
    endfunction

    // launched on the falling edge, as casinj_ctrl launches the DTC code
    logic [8:0] launched_code = 9'd0;
    logic [9:0] launched_residue = 10'd0;
    logic [1:0] launched_stage = 2'd0;

    always @(negedge clk) begin
        launched_code    = code;
        launched_residue = loop_residue;
        launched_stage   = stage;
    end

    always @(posedge clk) begin
        logic decision;
        real  delay;
        real  target;
        real  word;
        if (rst_n === 1'b1) begin
            delay    = dead_dtc ? 200.0 : launched_code * lsb_ps;
            target   = launched_residue == 10'd0 ? 0.0 : (1024 - int'(launched_residue)) / 1024.0 * third_ps;
            decision = lead + delay - target + detector_offset[launched_stage] + noise_ps * normal() > 0.0;
            if (stuck == 2) decision = normal() > 0.0;
            else if (stuck >= 0) decision = stuck != 0;
            // the delay error over the residues, for the sawtooth
            if (launched_residue != 10'd0) begin
                if (delay - target < error_low) error_low = delay - target;
                if (delay - target > error_high) error_high = delay - target;
            end
            drift    = drift + INTEGRAL * pending;
            // injection mode: the visit pulls the edge beta of the way to the reference, and the
            // loop has its integral alone; a skew search beside injects on half the visits
            word     = injecting ? drift : drift + PROPORTIONAL * pending;
            if (injecting) lead = lead - beta * (lead + delay - target);
            else if (skew_offset[launched_stage] != 0.0 && normal() > 0.0)
                lead = lead - beta * (lead + delay - target + skew_offset[launched_stage]);
            lead     = lead - 0.5 * (word_before + word) + walk_ps * normal();
            word_before = word;
            pending  = decision ? 1.0 : -1.0;
            #1;
            loop_early = decision;
        end
    end

    // gain moves: a step larger than one large update could make is a wrap
    logic [15:0] last_gain = 16'h0000;
    int          wraps = 0;
    int          frozen_moves = 0;
    int          since_wrap = 1000;
    int          moves_away_from_wrap = 0;
    logic [9:0]  last_residue = 10'd0;

    always @(negedge clk) begin
        if (rst_n === 1'b1 && !manual) begin
            if (busy && dut.phase == 2'd0 && (int'(gain) - int'(last_gain) > 256 || int'(last_gain) - int'(gain) > 256))
                wraps++;
            if (!enable && gain !== last_gain) frozen_moves++;
            // the residue wraps when it falls; updates may follow within the spread window only
            if (loop_residue < last_residue) since_wrap = 0;
            else since_wrap++;
            if (busy && dut.phase == 2'd0 && gain !== last_gain && since_wrap > 20) moves_away_from_wrap++;
        end
        last_gain    = gain;
        last_residue = loop_residue;
    end

    task automatic restart(input int word, input int start_gain, input int run_seed);
        load     = 1'b0;
        start    = 1'b0;
        enable   = 1'b1;
        preset   = 16'(start_gain);
        fcw      = 16'(word);
        manual   = 1'b0;
        dead_dtc = 1'b0;
        stuck    = -1;
        follow   = 1'b0;
        injecting = 1'b0;
        detector_offset = '{0.0, 0.0, 0.0};
        skew_offset = '{0.0, 0.0, 0.0};
        seed     = run_seed;
        lead     = 0.0;
        drift    = 0.0;
        word_before = 0.0;
        pending  = 0.0;
        rst_n    = 1'b0;
        #1000;
        @(negedge clk);
        rst_n = 1'b1;
        load  = 1'b1;
        @(negedge clk);
        load = 1'b0;
        // the loop settles on the preset gain before the calibration starts
        repeat (200) @(negedge clk);
        wraps = 0;
        frozen_moves = 0;
        moves_away_from_wrap = 0;
    endtask

    task automatic calibrate(input int limit, output int cycles);
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start  = 1'b0;
        cycles = 1;
        while (!done && cycles < limit) begin
            @(negedge clk);
            cycles++;
        end
        @(negedge clk);
    endtask

    // gain error in percent of the ideal gain
    function automatic real gain_error();
        return (real'(gain) - ideal_gain()) / ideal_gain() * 100.0;
    endfunction

    function automatic int settled(input string label, input real tolerance);
        int misses = 0;
        if (gain_error() > tolerance || gain_error() < -tolerance) misses++;
        if (busy !== 1'b0 || done !== 1'b1 || converged !== 1'b1 || railed !== 1'b0 || timed_out !== 1'b0)
            misses++;
        if (misses != 0)
            $display("  %s: gain %0d (%0.2f %%), busy %b done %b converged %b railed %b timed_out %b", label,
                     gain, gain_error(), busy, done, converged, railed, timed_out);
        return misses + wraps;
    endfunction

    task automatic report(input string name, input int failures);
        if (failures == 0) $display("PASS %s", name);
        else $display("FAIL %s (%0d mismatches)", name, failures);
        errors += failures;
    endtask

    // one edge by hand: residue launched at the next rising edge, decision read at the one after
    int hand_residue[] = '{256, 768, 256, 256, 0, 512, 1000, 1, 700};
    int hand_early[]   = '{1, 1, 1, 0, 0, 1, 0, 1, 1};
    int hand_gain[]    = '{32768, 32896, 32768, 32896, 32896, 32896, 32652, 32396, 32490};

    initial begin
        int          failures;
        int          cycles;
        int          false_claims;
        int          misses;
        logic [15:0] held;
        int          gains[];
        int          words[];

        void'($value$plusargs("noise_ps=%f", noise_ps));
        void'($value$plusargs("walk_ps=%f", walk_ps));

        // reset values, presets, nothing moves unstarted
        failures = 0;
        restart(15616, 16'h8000, 1);
        if ($isunknown(gain) || $isunknown(busy) || $isunknown(done) || $isunknown(converged) ||
            $isunknown(railed) || $isunknown(timed_out)) failures++;
        if ($isunknown(reset_gain) || $isunknown(reset_busy) || $isunknown(reset_done) ||
            $isunknown(reset_converged) || $isunknown(reset_railed) || $isunknown(reset_timed_out)) failures++;
        if (gain !== 16'h8000 || reset_gain !== 16'h5a40) failures++;
        if (busy !== 1'b0 || done !== 1'b0 || converged !== 1'b0 || railed !== 1'b0 || timed_out !== 1'b0)
            failures++;
        for (int n = 0; n < 500; n++) begin
            @(negedge clk);
            if (gain !== 16'h8000 || reset_gain !== 16'h5a40 || busy !== 1'b0) failures++;
        end
        preset = 16'h6123;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        if (gain !== 16'h6123 || reset_gain !== 16'h5a40) failures++;
        report("dtc_cal_reset_and_preset", failures);

        // known answer: g moves by (512 - r) / 2 in units of 1/128 code, against the decision, in the
        // first 64 updates; a balanced window of decisions at r = 0, which are never updates, comes first
        failures = 0;
        restart(15616, 32768, 2);
        manual = 1'b1;
        manual_residue = 10'd0;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        for (int n = 0; n < 40; n++) begin
            @(negedge clk);
            manual_early = 1'(n & 1);
        end
        manual_residue = 10'(hand_residue[0]);
        @(negedge clk);
        for (int n = 0; n < hand_residue.size(); n++) begin
            // this edge's residue is launched, the previous edge's decision is read
            @(negedge clk);
            manual_early = hand_early[n] != 0;
            if (n + 1 < hand_residue.size()) manual_residue = 10'(hand_residue[n + 1]);
            #10001;
            if (gain !== 16'(hand_gain[n])) begin
                $display("  edge %0d (r %0d, early %0d): gain %0d, want %0d", n, hand_residue[n],
                         hand_early[n], gain, hand_gain[n]);
                failures++;
            end
        end
        report("dtc_cal_update_known_answer", failures);

        // residues that never leave one side of mid-range leave g alone
        failures = 0;
        restart(15616, 32768, 3);
        manual = 1'b1;
        manual_residue = 10'd300;
        // the modulator's residues before this must leave the spread window first
        repeat (20) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        for (int n = 0; n < 400; n++) begin
            @(negedge clk);
            manual_residue = 10'(200 + (n * 37) % 180);
            manual_early   = 1'((n ^ (n >> 2)) & 1);
            if (gain !== 16'd32768) failures++;
        end
        // a residue on the far side opens the window for that edge and the next fifteen
        manual_residue = 10'd900;
        held = gain;
        for (int n = 0; n < 40; n++) begin
            @(negedge clk);
            manual_residue = 10'd300;
            manual_early   = 1'(n & 1);
        end
        if (gain === held) failures++;
        if (dut.updates != 10'd16) begin
            $display("  %0d updates after one residue on the far side, want 16", dut.updates);
            failures++;
        end
        report("dtc_cal_frozen_without_spread", failures);

        // closed loop at 15.25 from 20 % either side
        gains = '{int'(ideal_gain() * 0.8), int'(ideal_gain() * 1.2)};
        for (int r = 0; r < 2; r++) begin
            restart(15616, gains[r], 10 + r);
            calibrate(20000, cycles);
            $display("  15.25 from %0d: gain %0d (%0.2f %%) after %0d cycles", gains[r], gain, gain_error(), cycles);
            report(r == 0 ? "dtc_cal_converges_from_low" : "dtc_cal_converges_from_high", settled("15.25", 1.5));
        end

        // companion words, whose thirds increment lies in 0.25..0.75
        failures = 0;
        words = '{15 * 1024 + 204, 14 * 1024 + 100, 15 * 1024 + 137, 16 * 1024 - 100};
        foreach (words[w]) begin
            restart(words[w], int'(ideal_gain() * 0.9), 20 + w);
            calibrate(20000, cycles);
            $display("  fcw %0d: gain %0d (%0.2f %%) after %0d cycles", words[w], gain, gain_error(), cycles);
            failures += settled("companion", 1.5);
        end
        report("dtc_cal_converges_companion_words", failures);

        // many seeds, gains and DTC steps: no false failure, every gain within 1.5 %
        false_claims = 0;
        misses = 0;
        worst_error = 0.0;
        for (int r = 0; r < 16; r++) begin
            lsb_ps = 0.95 + 0.1 * r;
            restart(r % 2 == 1 ? 15616 : 15 * 1024 + 204, int'(ideal_gain() * (0.8 + 0.027 * r)), 100 + r);
            calibrate(20000, cycles);
            if (converged !== 1'b1) false_claims++;
            if (gain_error() > worst_error) worst_error = gain_error();
            if (-gain_error() > worst_error) worst_error = -gain_error();
            if (gain_error() > 1.5 || gain_error() < -1.5) begin
                $display("  run %0d: gain %0d (%0.2f %%), converged %b", r, gain, gain_error(), converged);
                misses++;
            end
        end
        lsb_ps = 1.1;
        $display("  16 runs: %0d not converged, %0d more than 1.5 %% off, worst %0.2f %%", false_claims, misses,
                 worst_error);
        report("dtc_cal_seed_sweep", false_claims + misses);

        // a noisier loop: four times the detector noise and twice the walk, gains within 2 %
        false_claims = 0;
        misses = 0;
        worst_error = 0.0;
        for (int r = 0; r < 8; r++) begin
            lsb_ps = 1.0 + 0.15 * r;
            restart(r % 2 == 1 ? 15616 : 14 * 1024 + 100, int'(ideal_gain() * (1.15 - 0.04 * r)), 150 + r);
            noise_ps = 8.0;
            walk_ps  = 2.0;
            calibrate(20000, cycles);
            if (converged !== 1'b1) false_claims++;
            if (gain_error() > worst_error) worst_error = gain_error();
            if (-gain_error() > worst_error) worst_error = -gain_error();
            if (gain_error() > 2.0 || gain_error() < -2.0) begin
                $display("  run %0d: gain %0d (%0.2f %%), converged %b", r, gain, gain_error(), converged);
                misses++;
            end
        end
        noise_ps = 2.0;
        walk_ps  = 1.0;
        lsb_ps   = 1.1;
        $display("  8 noisy runs: %0d not converged, %0d more than 2 %% off, worst %0.2f %%", false_claims, misses,
                 worst_error);
        report("dtc_cal_noisy_loop", false_claims + misses);

        // a DTC whose delay ignores its code: the decisions carry no gain, so no convergence
        false_claims = 0;
        for (int r = 0; r < 8; r++) begin
            restart(15616, int'(ideal_gain() * (0.9 + 0.025 * r)), 200 + r);
            dead_dtc = 1'b1;
            calibrate(20000, cycles);
            $display("  dead DTC run %0d: gain %0d, done %b converged %b railed %b timed_out %b after %0d cycles",
                     r, gain, done, converged, railed, timed_out, cycles);
            if (done !== 1'b1 || converged !== 1'b0) false_claims++;
        end
        report("dtc_cal_dead_dtc_not_converged", false_claims);

        // a detector stuck on either side, and one that only tosses a coin
        false_claims = 0;
        for (int r = 0; r < 10; r++) begin
            restart(r < 5 ? 15616 : 15 * 1024 + 204, int'(ideal_gain()), 210 + r);
            stuck = r < 2 ? r : 2;
            calibrate(20000, cycles);
            $display("  detector %s: gain %0d, converged %b railed %b", r < 2 ? (r == 0 ? "stuck late" : "stuck early") :
                     "tossing a coin", gain, converged, railed);
            if (done !== 1'b1 || converged !== 1'b0) false_claims++;
        end
        report("dtc_cal_blind_detector_not_converged", false_claims);

        // integer and half-integer words: the residue never spreads, so g holds and the time-out ends it
        failures = 0;
        words = '{15 * 1024, 15 * 1024 + 512};
        foreach (words[w]) begin
            restart(words[w], 40000, 220 + w);
            calibrate(20000, cycles);
            $display("  fcw %0d: gain %0d after %0d cycles, timed_out %b converged %b", words[w], gain, cycles,
                     timed_out, converged);
            if (gain !== 16'd40000 || done !== 1'b1 || timed_out !== 1'b1 || converged !== 1'b0) failures++;
            if (cycles < 8192 || cycles > 8200) failures++;
        end
        report("dtc_cal_no_spread_times_out", failures);

        // 15 + 1/1024: the residue creeps, so g moves only in the window after each wrap
        failures = 0;
        restart(15 * 1024 + 1, int'(ideal_gain() * 0.9), 230);
        calibrate(3000, cycles);
        $display("  15 + 1/1024: gain %0d (%0.2f %%) after %0d cycles, %0d moves away from a wrap", gain,
                 gain_error(), cycles, moves_away_from_wrap);
        if (moves_away_from_wrap != 0 || dut.updates == 0 || busy !== 1'b1) failures++;
        report("dtc_cal_frozen_on_creeping_residue", failures);

        // the ideal gain above the top of the range: g rails, the flag is raised, nothing wraps
        failures = 0;
        lsb_ps = 0.75;
        restart(15616, 60000, 240);
        calibrate(20000, cycles);
        $display("  ideal gain %0.0f: gain %0d, railed %b converged %b after %0d cycles", ideal_gain(), gain,
                 railed, converged, cycles);
        if (gain !== 16'hff80 || railed !== 1'b1 || converged !== 1'b0 || done !== 1'b1) failures++;
        failures += wraps;
        report("dtc_cal_rails_high", failures);

        failures = 0;
        lsb_ps = 16.0;
        restart(15616, 5000, 241);
        calibrate(20000, cycles);
        $display("  ideal gain %0.0f: gain %0d, railed %b converged %b after %0d cycles", ideal_gain(), gain,
                 railed, converged, cycles);
        if (gain !== 16'h1000 || railed !== 1'b1 || converged !== 1'b0 || done !== 1'b1) failures++;
        failures += wraps;
        report("dtc_cal_rails_low", failures);
        lsb_ps = 1.1;

        // injection mode: a start is ignored, and a calibration under way holds until fallback
        failures = 0;
        restart(15616, int'(ideal_gain() * 0.85), 250);
        enable = 1'b0;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (500) @(negedge clk);
        if (busy !== 1'b0 || gain !== 16'(int'(ideal_gain() * 0.85))) failures++;
        enable = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (150) @(negedge clk);
        enable = 1'b0;
        held = gain;
        for (int n = 0; n < 2000; n++) begin
            @(negedge clk);
            if (gain !== held || busy !== 1'b1) failures++;
        end
        failures += frozen_moves;
        enable = 1'b1;
        cycles = 0;
        while (!done && cycles < 20000) begin
            @(negedge clk);
            cycles++;
        end
        failures += settled("resumed", 1.5);
        report("dtc_cal_frozen_while_disabled", failures);

        // detector offsets of +4 and -4 ps on stages 0 and 2 for the channel 15.25: at 15.25 itself, the
        // word the companion rule kept before it asked for a thirds pattern of 64 cycles or longer,
        // the gain settles on the offsets; at its companion 15 + 255/1024 it must end within 1 %
        failures = 0;
        for (int w = 0; w < 2; w++) begin
            restart(w == 0 ? 15616 : 15615, int'(ideal_gain() * 0.9), 260);
            detector_offset = '{4.0, 0.0, -4.0};
            calibrate(20000, cycles);
            $display("  offsets +4 and -4 ps at %s: gain %0d (%0.2f %%), converged %b after %0d cycles",
                     w == 0 ? "15.25" : "15 + 255/1024", gain, gain_error(), converged, cycles);
            if (w == 1) failures += settled("offsets", 1.0);
        end
        report("dtc_cal_detector_offsets_15_25", failures);

        // the 16- and 8-code skew steps beside it: stages injected on half their visits, 24 and 12 ps
        // off their nulls, then the 4-code steps' 6 ps
        failures = 0;
        restart(15615, int'(ideal_gain() * 0.9), 270);
        detector_offset = '{4.0, 0.0, -4.0};
        skew_offset = '{24.0, -24.0, 12.0};
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        hold  = 1'b1;
        cycles = 1;
        while (!done && cycles < 20000) begin
            @(negedge clk);
            cycles++;
            if (cycles == 250) skew_offset = '{12.0, -12.0, 6.0};
            // the search then injects at the 8-code step's result until the gain is done
            if (cycles == 500) begin
                skew_offset = '{6.0, -6.0, -6.0};
                hold = 1'b0;
            end
        end
        @(negedge clk);
        $display("  skew steps beside: gain %0d (%0.2f %%), converged %b after %0d cycles", gain, gain_error(),
                 converged, cycles);
        failures += settled("skew steps beside", 1.0);
        report("dtc_cal_skew_steps_beside", failures);

        // injection mode at 15.25 from a gain calibrated at 15 + 255/1024: each stage's mean recorded,
        // then the DTC's delay a code drifts 7 % over the run and the gain must follow within 1 %
        failures = 0;
        restart(15615, int'(ideal_gain() * 0.9), 280);
        detector_offset = '{4.0, 0.0, -4.0};
        calibrate(20000, cycles);
        fcw = 16'd15616;
        enable = 1'b0;
        injecting = 1'b1;
        follow = 1'b1;
        repeat (2000) @(negedge clk);
        if (recorded !== 1'b1) failures++;
        held = gain;
        for (int n = 0; n < 20000; n++) begin
            @(negedge clk);
            lsb_ps = 1.1 * (1.0 + 0.07 * n / 20000.0);
            if (n == 18000) begin
                error_low  = 1.0e9;
                error_high = -1.0e9;
            end
        end
        $display("  injection mode, the DTC 7 %% slower a code: gain %0d (%0.2f %%), %0.2f %% if frozen at %0d, recorded %b",
                 gain, gain_error(), (real'(held) - ideal_gain()) / ideal_gain() * 100.0, held, recorded);
        $display("  sawtooth of the DTC's delay error over the last 2000 cycles: %0.2f ps peak to peak",
                 error_high - error_low);
        if (gain_error() > 1.0 || gain_error() < -1.0) failures++;
        follow = 1'b0;
        injecting = 1'b0;
        lsb_ps = 1.1;
        report("dtc_cal_follows_drift_in_injection", failures);

        $display("DONE tb_dtc_cal errors=%0d", errors);
        $finish;
    end

endmodule
