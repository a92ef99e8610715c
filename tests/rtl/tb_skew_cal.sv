`timescale 1ps/1ps

module tb_skew_cal;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       load;
    logic       start;
    logic       enable;
    logic [1:0] stage;
    logic       early;
    logic [1:0] amplitude;
    logic [5:0] preset0;
    logic [5:0] preset1;
    logic [5:0] preset2;
    logic [5:0] trim0;
    logic [5:0] trim1;
    logic [5:0] trim2;
    logic [2:0] dith0;
    logic [2:0] dith1;
    logic [2:0] dith2;
    logic       inject;
    logic signed [15:0] kick;
    logic       kick_valid;
    logic       busy;
    logic       done;
    logic       cal_fail;
    logic [2:0] failed;
    logic       timed_out;

    casinj_skew_cal dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .load      (load),
        .start     (start),
        .abort     (1'b0),
        .enable    (enable),
        .release_fine (1'b1),
        .stage     (stage),
        .early     (early),
        .amplitude (amplitude),
        .preset0   (preset0),
        .preset1   (preset1),
        .preset2   (preset2),
        .trim0     (trim0),
        .trim1     (trim1),
        .trim2     (trim2),
        .dith0     (dith0),
        .dith1     (dith1),
        .dith2     (dith2),
        .inject    (inject),
        .kick      (kick),
        .kick_valid (kick_valid),
        .busy      (busy),
        .coarse    (),
        .done      (done),
        .cal_fail  (cal_fail),
        .failed    (failed),
        .timed_out (timed_out)
    );

    // reset trims given as parameters, never loaded
    logic [5:0] reset_trim0;
    logic [5:0] reset_trim1;
    logic [5:0] reset_trim2;
    logic [2:0] reset_dith0;
    logic [2:0] reset_dith1;
    logic [2:0] reset_dith2;
    logic       reset_inject;
    logic       reset_busy;
    logic       reset_done;
    logic       reset_cal_fail;
    logic [2:0] reset_failed;
    logic       reset_timed_out;

    casinj_skew_cal #(
        .TRIM0_RESET (6'd7),
        .TRIM1_RESET (6'd50),
        .TRIM2_RESET (6'd33)
    ) dut_reset (
        .clk       (clk),
        .rst_n     (rst_n),
        .load      (1'b0),
        .start     (1'b0),
        .abort     (1'b0),
        .enable    (enable),
        .release_fine (1'b1),
        .stage     (stage),
        .early     (early),
        .amplitude (amplitude),
        .preset0   (preset0),
        .preset1   (preset1),
        .preset2   (preset2),
        .trim0     (reset_trim0),
        .trim1     (reset_trim1),
        .trim2     (reset_trim2),
        .dith0     (reset_dith0),
        .dith1     (reset_dith1),
        .dith2     (reset_dith2),
        .inject    (reset_inject),
        .kick      (),
        .kick_valid (),
        .busy      (reset_busy),
        .coarse    (),
        .done      (reset_done),
        .cal_fail  (reset_cal_fail),
        .failed    (reset_failed),
        .timed_out (reset_timed_out)
    );

    always #10000 clk = ~clk;

    int errors = 0;

    // the first xorshift32 outputs from seed 2463534242
    logic [31:0] first_states[] = '{32'h2b1f4d63, 32'h94dacb7a, 32'h7b0859a0, 32'h77b0567e, 32'hd28ab0e1};

    // fallback loop around the ring's lead (positive: ring early) as in casinj_lf: a bang-bang
    // proportional step and integral, the decision read at the next edge and the word launched
    // on the falling edge after it, so half of it acts on each of the next two cycles; 1 ps a
    // cycle keeps the linearised bandwidth near 2 MHz and the integral has the default ratio 1/128.
    // An injected visit pulls the edge beta of the way to its zero-correction point, 1.5 ps a code
    // from the null, and the kick stays in the phase lead until the loop or later injections remove it
    localparam real BETA         = 0.35;
    localparam real LSB          = 1.5;
    localparam real PROPORTIONAL = 1.0;
    localparam real INTEGRAL     = PROPORTIONAL / 128.0;
    localparam real FINE_PS      = 3.0;

    real noise_ps = 2.0;
    real walk_ps  = 1.0;
    real null_code[3];
    bit  dead[3];
    int  pattern[$];
    int  position = 0;
    int  seed = 1;
    real lead = 0.0;
    real drift = 0.0;
    real word_before = 0.0;
    real pending = 0.0;

    function automatic real normal();
        return $dist_normal(seed, 0, 100000) / 100000.0;
    endfunction

    function automatic logic [5:0] trim_of(input logic [1:0] s);
        case (s)
            2'd0:    return trim0;
            2'd1:    return trim1;
            default: return trim2;
        endcase
    endfunction

    // launched on the falling edge, as casinj_ctrl launches stg, INJ_EN and the trims
    logic [1:0] launched_stage = 2'd0;
    logic       launched_inject = 1'b0;
    logic [5:0] launched_trim = 6'd32;

    // the visit at the rising edge, its decision read at the next one
    always @(posedge clk) begin
        logic       decision;
        real        kick;
        real        word;
        int         s;
        if (rst_n === 1'b1) begin
            s        = launched_stage;
            decision = lead + noise_ps * normal() > 0.0;
            kick     = launched_inject && !dead[s] ?
                       -BETA * (lead + LSB * (real'(launched_trim) - null_code[s])) : 0.0;
            drift    = drift + INTEGRAL * pending + (kick_valid ? kick * FINE_PS / 256.0 : 0.0);
            word     = drift + PROPORTIONAL * pending;
            lead     = lead + kick - 0.5 * (word_before + word) + walk_ps * normal();
            word_before = word;
            pending  = decision ? 1.0 : -1.0;
            #1;
            early    = decision;
            position = (position + 1) % pattern.size();
            stage    = 2'(pattern[position]);
        end
    end

    // monitors: wraps, moves and injections while frozen, pairs each step and check had
    int       wraps = 0;
    int       frozen_moves = 0;
    int       frozen_injects = 0;
    logic [5:0] last_trim[3];

    logic enabled = 1'b1;
    int   advances = 0;
    int   short_tallies = 0;

    // tallies at each step, against the pairs the search must give each value
    always @(posedge clk) begin
        int want;
        if (rst_n === 1'b1 && dut.advance) begin
            advances++;
            want = dut.phase < 2 ? 32 : (dut.phase < 5 ? 24 : 96);
            for (int s = 0; s < 3; s++) begin
                if (!dut.bracketed[s] && (dut.injected_count[s] < want ||
                    dut.skipped_count[s] < (dut.phase >= 5 ? 2 * want : want) ||
                    (dut.phase >= 5 && dut.high_count[s] < want))) short_tallies++;
            end
        end
    end

    always @(posedge clk) enabled <= enable;

    always @(negedge clk) begin
        for (int s = 0; s < 3; s++) begin
            if (rst_n === 1'b1 && last_trim[s] !== 6'bx) begin
                // a search step is 16 at most and a start goes to 32, so a larger jump is a wrap
                if (int'(trim_of(2'(s))) - int'(last_trim[s]) > 32 || int'(last_trim[s]) - int'(trim_of(2'(s))) > 32)
                    wraps++;
                if (!enabled && trim_of(2'(s)) !== last_trim[s]) frozen_moves++;
            end
            last_trim[s] = trim_of(2'(s));
        end
        if (!enabled && inject !== 1'b0) frozen_injects++;
        launched_stage  = stage;
        launched_inject = inject;
        launched_trim   = trim_of(stage);
    end

    task automatic restart(input int p0, input int p1, input int p2);
        load      = 1'b0;
        start     = 1'b0;
        enable    = 1'b1;
        amplitude = 2'd2;
        early     = 1'b0;
        preset0   = 6'(p0);
        preset1   = 6'(p1);
        preset2   = 6'(p2);
        position  = 0;
        stage     = 2'(pattern[0]);
        lead      = 0.0;
        drift     = 0.0;
        word_before = 0.0;
        pending   = 0.0;
        rst_n     = 1'b0;
        #1000;
        @(negedge clk);
        rst_n = 1'b1;
        load  = 1'b1;
        @(negedge clk);
        load = 1'b0;
        wraps = 0;
        frozen_moves = 0;
        frozen_injects = 0;
    endtask

    task automatic plant(input real n0, input real n1, input real n2, input int run_seed);
        null_code[0] = n0;
        null_code[1] = n1;
        null_code[2] = n2;
        dead[0] = 1'b0;
        dead[1] = 1'b0;
        dead[2] = 1'b0;
        seed = run_seed;
    endtask

    task automatic pattern_15_25();
        pattern = '{2, 1, 0, 0};
    endtask

    // stages of a word as casinj_dsm visits them, from the first edge after reset
    task automatic pattern_of(input int fcw_word);
        int increment;
        int third;
        int residue;
        int next_third;
        int sum;
        increment = 3 * fcw_word;
        third     = 0;
        residue   = 0;
        pattern.delete();
        for (int n = 0; n < 1024; n++) begin
            next_third = residue == 0 ? third : (third == 2 ? 0 : third + 1);
            pattern.push_back(next_third == 0 ? 0 : (next_third == 1 ? 2 : 1));
            sum     = residue + increment % 1024;
            third   = (third + (increment / 1024) % 128 + sum / 1024) % 3;
            residue = sum % 1024;
        end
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

    function automatic int converged(input string label);
        int  misses;
        real error;
        misses = 0;
        for (int s = 0; s < 3; s++) begin
            error = real'(trim_of(2'(s))) - null_code[s];
            if (error > 1.0 || error < -1.0) begin
                $display("  %s stage %0d: trim %0d, null %0.2f", label, s, trim_of(2'(s)), null_code[s]);
                misses++;
            end
        end
        if (busy !== 1'b0 || done !== 1'b1 || cal_fail !== 1'b0 || failed !== 3'b000 || timed_out !== 1'b0) begin
            $display("  %s: busy %b done %b cal_fail %b failed %b timed_out %b", label, busy, done, cal_fail,
                     failed, timed_out);
            misses++;
        end
        return misses + wraps;
    endfunction

    // words of the false cal_fail sweeps: 15 + 1/1024 and its companion, which visits each stage in
    // runs of four
    int    sweep_words[4]  = '{15 * 1024 + 255, 15 * 1024 + 1, 15 * 1024 + 86, 15 * 1024 + 86};
    string sweep_labels[4] = '{"15 + 255/1024", "15 + 1/1024", "15 + 86/1024", "15 + 86/1024, nulls near 32"};
    string sweep_cases[4]  = '{"skew_cal_false_fail_15_255_1024", "skew_cal_false_fail_15_1_1024",
                               "skew_cal_false_fail_15_86_1024", "skew_cal_false_fail_15_86_1024_near_mid"};

    task automatic report(input string name, input int failures);
        if (failures == 0) $display("PASS %s", name);
        else $display("FAIL %s (%0d mismatches)", name, failures);
        errors += failures;
    endtask

    initial begin
        int          failures;
        int          cycles;
        int          histogram[8];
        int          want_pairs[10];
        int          escapes;
        int          false_fails;
        int          misses;
        longint      total;
        logic [31:0] model;
        logic [2:0]  want0;
        logic [2:0]  want1;
        logic [2:0]  want2;
        logic [5:0]  held[3];
        int          levels;
        int          low;
        int          elapsed;
        bit          allowed;
        real         share;
        real         nulls[9];
        real         error;
        real         worst;
        int          within_half;

        void'($value$plusargs("noise_ps=%f", noise_ps));
        void'($value$plusargs("walk_ps=%f", walk_ps));
        want_pairs = '{32, 32, 32, 32, 128, 128, 256, 256, 256, 256};
        pattern_15_25();
        plant(32.0, 32.0, 32.0, 1);

        // presets load the trims, reset values come from the parameters, nothing moves unstarted
        failures = 0;
        restart(5, 60, 17);
        if (trim0 !== 6'd5 || trim1 !== 6'd60 || trim2 !== 6'd17) failures++;
        if (reset_trim0 !== 6'd7 || reset_trim1 !== 6'd50 || reset_trim2 !== 6'd33) failures++;
        for (int n = 0; n < 2000; n++) begin
            @(negedge clk);
            if (trim0 !== 6'd5 || trim1 !== 6'd60 || trim2 !== 6'd17 || inject !== 1'b0 || busy !== 1'b0)
                failures++;
            if (reset_trim0 !== 6'd7 || reset_trim1 !== 6'd50 || reset_trim2 !== 6'd33) failures++;
        end
        preset1 = 6'd9;
        load = 1'b1;
        @(negedge clk);
        load = 1'b0;
        if (trim0 !== 6'd5 || trim1 !== 6'd9 || trim2 !== 6'd17) failures++;
        report("skew_cal_presets_loaded", failures);

        // nulls at several places in range, all three stages at once, 15.25 stage pattern
        nulls = '{6.3, 31.5, 57.8, 19.6, 44.2, 12.0, 36.0, 3.5, 49.4};
        for (int r = 0; r < 3; r++) begin
            plant(nulls[3 * r], nulls[3 * r + 1], nulls[3 * r + 2], 101 + r);
            restart(32, 32, 32);
            calibrate(40000, cycles);
            $display("  nulls %0.1f %0.1f %0.1f: trims %0d %0d %0d after %0d cycles", nulls[3 * r],
                     nulls[3 * r + 1], nulls[3 * r + 2], trim0, trim1, trim2, cycles);
            report($sformatf("skew_cal_converges_set_%0d", r + 1), converged("converges"));
        end

        // two stages planted +20 ps and -10 ps at 15.25, where stages 1 and 2 toggle together
        plant(32.0, 32.0 + 20.0 / LSB, 32.0 - 10.0 / LSB, 7);
        restart(32, 32, 32);
        advances = 0;
        short_tallies = 0;
        calibrate(40000, cycles);
        $display("  +20 and -10 ps: trims %0d %0d %0d after %0d cycles", trim0, trim1, trim2, cycles);
        report("skew_cal_opposite_offsets_15_25", converged("opposite offsets"));

        // every step and check had its pairs: 32 a tally for the 16- and 8-code steps, 24 for the
        // 4- and 2-code steps, 96 a side and 192 skipped for the checks
        failures = short_tallies;
        $display("  %0d steps and checks, %0d tallies short of their pairs", advances, short_tallies);
        if (advances < 6) failures++;
        report("skew_cal_pair_counts", failures);

        // nulls beyond either end of the range: railed trims, cal_fail, no wrap
        failures = 0;
        plant(-12.0, 75.0, 30.0, 11);
        restart(32, 32, 32);
        calibrate(40000, cycles);
        $display("  nulls -12 75 30: trims %0d %0d %0d failed %b after %0d cycles", trim0, trim1, trim2, failed, cycles);
        if (trim0 !== 6'd0 || trim1 !== 6'd63) failures++;
        if (real'(trim2) - 30.0 > 1.0 || 30.0 - real'(trim2) > 1.0) failures++;
        if (done !== 1'b1 || cal_fail !== 1'b1 || failed !== 3'b011 || busy !== 1'b0) failures++;
        failures += wraps;
        for (int n = 0; n < 500; n++) begin
            @(negedge clk);
            if (trim0 !== 6'd0 || trim1 !== 6'd63 || inject !== 1'b0) failures++;
        end
        report("skew_cal_beyond_range", failures);

        // a dead pulse generator on every stage
        failures = 0;
        for (int r = 0; r < 4; r++) begin
            plant(20.0, 32.0, 44.0, 200 + r);
            dead = '{1'b1, 1'b1, 1'b1};
            restart(32, 32, 32);
            calibrate(40000, cycles);
            if (done !== 1'b1 || cal_fail !== 1'b1) begin
                $display("  run %0d: done %b cal_fail %b failed %b", r, done, cal_fail, failed);
                failures++;
            end
        end
        report("skew_cal_dead_pulse_all_stages", failures);

        // a dead pulse generator on one stage, over sixteen seeds
        escapes = 0;
        for (int r = 0; r < 16; r++) begin
            plant(20.0, 32.0, 44.0, 300 + r);
            dead = '{1'b0, 1'b1, 1'b0};
            restart(32, 32, 32);
            calibrate(40000, cycles);
            if (done !== 1'b1 || cal_fail !== 1'b1 || failed[1] !== 1'b1 || wraps != 0) escapes++;
        end
        $display("  dead stage 1 escaped cal_fail in %0d of 16 runs", escapes);
        report("skew_cal_dead_pulse_one_stage", escapes);

        // live stages over many seeds and nulls: no false cal_fail, every trim within 1 LSB
        false_fails = 0;
        misses = 0;
        worst = 0.0;
        within_half = 0;
        for (int r = 0; r < 24; r++) begin
            plant(4.0 + (r * 7.3 - 55.0 * $floor(r * 7.3 / 55.0)), 4.0 + 55.0 * ((r * 0.618) - $floor(r * 0.618)),
                  4.0 + 55.0 * ((r * 0.382 + 0.5) - $floor(r * 0.382 + 0.5)), 400 + r);
            restart(32, 32, 32);
            calibrate(40000, cycles);
            if (cal_fail !== 1'b0) false_fails++;
            for (int s = 0; s < 3; s++) begin
                error = real'(trim_of(2'(s))) - null_code[s];
                if (error < 0.0) error = -error;
                if (error > worst) worst = error;
                if (error <= 0.5) within_half++;
                if (error > 1.0) begin
                    $display("  run %0d stage %0d: trim %0d, null %0.2f, failed %b", r, s, trim_of(2'(s)),
                             null_code[s], failed);
                    misses++;
                end
            end
        end
        $display("  24 runs: %0d with cal_fail, %0d trims more than 1 LSB off, %0d within 0.5 LSB, worst %0.2f LSB",
                 false_fails, misses, within_half, worst);
        report("skew_cal_seed_sweep", false_fails + misses);

        // false cal_fail over seeds 11 to 30 at 15 + 255/1024, 15 + 1/1024 and its companion 15 + 86/1024,
        // nulls spread over the range; the companion again with the nulls near mid-range, where the
        // 16-code step takes every trim far off at once
        for (int w = 0; w < 4; w++) begin
            pattern_of(sweep_words[w]);
            false_fails = 0;
            misses = 0;
            for (int r = 0; r < 20; r++) begin
                if (w < 3) plant(8.0 + 47.0 * ((r * 0.618) - $floor(r * 0.618)), 8.0 + 47.0 * ((r * 0.382 + 0.3) - $floor(r * 0.382 + 0.3)),
                                 8.0 + 47.0 * ((r * 0.7549 + 0.6) - $floor(r * 0.7549 + 0.6)), 11 + r);
                else plant(30.3, 33.6, 31.8, 11 + r);
                restart(32, 32, 32);
                calibrate(40000, cycles);
                if (cal_fail !== 1'b0) begin
                    false_fails++;
                    $display("  seed %0d: cal_fail, failed %b, trims %0d %0d %0d, nulls %0.1f %0.1f %0.1f", 11 + r, failed,
                             trim0, trim1, trim2, null_code[0], null_code[1], null_code[2]);
                end
                for (int s = 0; s < 3; s++) begin
                    error = real'(trim_of(2'(s))) - null_code[s];
                    if (error > 1.0 || error < -1.0) misses++;
                end
            end
            $display("  %s: %0d false cal_fail in 20 seeds, %0d trims more than 1 LSB off", sweep_labels[w], false_fails,
                     misses);
            report(sweep_cases[w], false_fails);
        end
        pattern_15_25();

        // cycles at 15.25 and at a companion word whose thirds increment is 612/1024
        failures = 0;
        for (int w = 0; w < 2; w++) begin
            if (w == 0) pattern_15_25();
            else pattern_of(15 * 1024 + 204);
            plant(14.3, 41.6, 27.0, 500 + w);
            restart(32, 32, 32);
            calibrate(40000, cycles);
            $display("  %s: %0d cycles, trims %0d %0d %0d, cal_fail %b timed_out %b", w == 0 ? "15.25" : "15 + 204/1024",
                     cycles, trim0, trim1, trim2, cal_fail, timed_out);
            if (done !== 1'b1 || timed_out !== 1'b0 || cycles >= 16384) failures++;
        end
        pattern_15_25();
        report("skew_cal_cycles_15_25_and_companion", failures);

        // a stage never visited: time-out, cal_fail, no stage steps without the others
        failures = 0;
        pattern = '{0, 2};
        plant(25.0, 32.0, 40.0, 13);
        restart(32, 32, 32);
        calibrate(40000, cycles);
        $display("  stage 1 never visited: trims %0d %0d %0d after %0d cycles", trim0, trim1, trim2, cycles);
        if (done !== 1'b1 || cal_fail !== 1'b1 || timed_out !== 1'b1 || failed !== 3'b010 || busy !== 1'b0)
            failures++;
        if (cycles < 8193 || cycles > 8210) failures++;
        if (trim0 !== 6'd32 || trim1 !== 6'd32 || trim2 !== 6'd32) failures++;
        report("skew_cal_timeout", failures);
        pattern_15_25();

        // injection mode: a start is ignored, and a search under way holds still until fallback
        failures = 0;
        plant(22.0, 40.0, 30.5, 17);
        restart(12, 50, 27);
        enable = 1'b0;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        for (int n = 0; n < 3000; n++) begin
            @(negedge clk);
            if (busy !== 1'b0 || trim0 !== 6'd12 || trim1 !== 6'd50 || trim2 !== 6'd27) failures++;
        end
        if (failures != 0) $display("  a start in injection mode moved the trims or set busy");
        enable = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (700) @(negedge clk);
        enable  = 1'b0;
        held[0] = trim0;
        held[1] = trim1;
        held[2] = trim2;
        elapsed = dut.elapsed;
        for (int n = 0; n < 3000; n++) begin
            @(negedge clk);
            if (trim0 !== held[0] || trim1 !== held[1] || trim2 !== held[2] || busy !== 1'b1) failures++;
            if (dut.elapsed != elapsed) failures++;
        end
        if (failures != 0) $display("  trims, busy or the time-out count moved while frozen");
        failures += frozen_moves + frozen_injects;
        if (frozen_moves + frozen_injects != 0)
            $display("  frozen: %0d trim moves, %0d injections", frozen_moves, frozen_injects);
        enable = 1'b1;
        cycles = 0;
        while (!done && cycles < 40000) begin
            @(negedge clk);
            cycles++;
        end
        failures += converged("resumed");
        report("skew_cal_frozen_in_injection", failures);

        // xorshift32 known answer and the full-amplitude mapping
        failures = 0;
        rst_n = 1'b0;
        amplitude = 2'd3;
        #1000;
        @(negedge clk);
        rst_n = 1'b1;
        for (int n = 0; n < 5; n++) begin
            @(negedge clk);
            model = first_states[n];
            if (dut.random !== model || dith0 !== model[31:29] || dith1 !== model[28:26] ||
                dith2 !== model[25:23]) failures++;
        end
        report("skew_cal_xorshift_known_answer", failures);

        // every amplitude against a model, and the spread of each
        for (int a = 0; a < 4; a++) begin
            failures = 0;
            amplitude = 2'(a);
            foreach (histogram[i]) histogram[i] = 0;
            total = 0;
            model = dut.random;
            for (int n = 0; n < 16000; n++) begin
                @(negedge clk);
                model = model ^ (model << 13);
                model = model ^ (model >> 17);
                model = model ^ (model << 5);
                case (a)
                    0: begin want0 = 3'd4; want1 = 3'd4; want2 = 3'd4; end
                    1: begin want0 = 3'd3 + model[29]; want1 = 3'd3 + model[26]; want2 = 3'd3 + model[23]; end
                    2: begin want0 = 3'd2 + model[30:29]; want1 = 3'd2 + model[27:26]; want2 = 3'd2 + model[24:23]; end
                    default: begin want0 = model[31:29]; want1 = model[28:26]; want2 = model[25:23]; end
                endcase
                if (dith0 !== want0 || dith1 !== want1 || dith2 !== want2) failures++;
                histogram[dith0]++;
                histogram[dith1]++;
                histogram[dith2]++;
                total += dith0 + dith1 + dith2;
            end
            levels = 1 << a;
            low    = 4 - levels / 2;
            for (int c = 0; c < 8; c++) begin
                allowed = a == 0 ? c == 4 : (c >= low && c < low + levels);
                share  = histogram[c] / 48000.0;
                if (allowed && (share < 0.95 / levels || share > 1.05 / levels)) failures++;
                if (!allowed && histogram[c] != 0) failures++;
            end
            if (a > 0 && (total / 48000.0 < 3.45 || total / 48000.0 > 3.55)) failures++;
            report($sformatf("skew_cal_dither_amplitude_%0d", a), failures);
        end

        $display("DONE tb_skew_cal errors=%0d", errors);
        $finish;
    end

endmodule
