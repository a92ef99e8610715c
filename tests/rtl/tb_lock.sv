`timescale 1ps/1ps

module tb_lock;

    logic              clk = 1'b0;
    logic              rst_n;
    logic              enable;
    logic [5:0]        snap;
    logic [5:0]        expected;
    logic              early;
    logic              locked;
    logic              lost;
    logic              frequency_ok;
    logic              phase_ok;
    logic signed [7:0] frequency_error;
    logic signed [7:0] balance;

    casinj_lock dut (
        .clk             (clk),
        .rst_n           (rst_n),
        .enable          (enable),
        .snap            (snap),
        .expected        (expected),
        .early           (early),
        .locked          (locked),
        .lost            (lost),
        .frequency_ok    (frequency_ok),
        .phase_ok        (phase_ok),
        .frequency_error (frequency_error),
        .balance         (balance)
    );

    // the modulator gives the expected count of each edge
    logic [15:0] fcw = 16'd15616;
    logic [1:0]  stage;
    logic [5:0]  pcw;
    logic [8:0]  code;
    logic [1:0]  flight_stage;
    logic [5:0]  count_error;

    casinj_dsm modulator (
        .clk          (clk),
        .rst_n        (rst_n),
        .fcw          (fcw),
        .gain         (16'h8000),
        .align        (1'b0),
        .cnt          (6'd0),
        .stage        (stage),
        .pcw          (pcw),
        .expected     (expected),
        .code         (code),
        .residue      (),
        .flight_stage (flight_stage),
        .count_error  (count_error)
    );

    always #10000 clk = ~clk;

    int errors = 0;

    // ring phase at each reference edge in 1/65536 of a DCO period; the counter's SNAP is the
    // phase plus the insertion delay, with the retiming edge's jitter, rounded down
    localparam longint UNIT = 65536;

    int     offset_counts = 0;
    real    insertion = 0.3;
    real    sweep = 0.0;
    real    jitter_ps = 0.0;
    int     decisions = 0;
    int     seed = 1;
    longint phase = 0;
    int     edges = 0;

    function automatic real normal();
        return $dist_normal(seed, 0, 100000) / 100000.0;
    endfunction

    always @(posedge clk) begin
        real    period_ps;
        real    shift;
        longint value;
        logic   decision;
        if (rst_n === 1'b1) begin
            edges++;
            phase     = phase + longint'(fcw) * 64 + longint'(offset_counts) * 1024;
            period_ps = 20000.0 * 1024.0 / real'(fcw);
            shift     = insertion + sweep * edges + jitter_ps / period_ps * normal();
            value     = (phase + longint'($floor(shift * UNIT))) / UNIT;
            // detector: a fair coin, alternating, always late, always early, early nine times in ten
            case (decisions)
                0: decision = normal() > 0.0;
                1: decision = edges % 2 == 1;
                2: decision = 1'b0;
                3: decision = 1'b1;
                default: decision = normal() > -1.28;
            endcase
            #3500;
            snap  = 6'(value);
            early = decision;
        end
    end

    // monitors: unknown outputs, lost pulses, cycles in lock and falls from it
    int  unknowns = 0;
    int  lost_pulses = 0;
    int  falls = 0;
    int  locked_cycles = 0;
    int  first_lock = -1;
    int  lost_at = -1;
    logic was_locked = 1'b0;
    int  off_by_one = 0;
    logic [5:0] last_position = 6'd0;

    always @(negedge clk) begin
        if (rst_n === 1'b1) begin
            if (last_position == 6'd63 && dut.position == 6'd0 && frequency_error != 8'sd0) off_by_one++;
            last_position = dut.position;
            if ($isunknown(locked) || $isunknown(lost) || $isunknown(frequency_ok) || $isunknown(phase_ok) ||
                $isunknown(frequency_error) || $isunknown(balance)) unknowns++;
            if (lost === 1'b1) begin
                lost_pulses++;
                lost_at = edges;
            end
            if (was_locked && !locked) falls++;
            if (locked === 1'b1) begin
                locked_cycles++;
                if (first_lock < 0) first_lock = edges;
            end
            was_locked = locked;
        end
    end

    task automatic restart(input int word, input int counts, input real delay, input int mode, input int run_seed);
        enable        = 1'b0;
        fcw           = 16'(word);
        offset_counts = counts;
        insertion     = delay;
        sweep         = 0.0;
        jitter_ps     = 0.0;
        decisions     = mode;
        seed          = run_seed;
        phase         = longint'(run_seed) * 7919;
        edges         = 0;
        snap          = 6'd0;
        early         = 1'b0;
        rst_n         = 1'b0;
        #1000;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        enable        = 1'b1;
        unknowns      = 0;
        lost_pulses   = 0;
        falls         = 0;
        locked_cycles = 0;
        off_by_one    = 0;
        first_lock    = -1;
        lost_at       = -1;
        was_locked    = 1'b0;
    endtask

    // the next window boundary: returns on the falling edge before the verdict
    task automatic to_window_end;
        @(negedge clk);
        while (dut.position != 6'd63) @(negedge clk);
    endtask

    // returns on the falling edge after the next verdict
    task automatic verdict;
        to_window_end();
        @(negedge clk);
    endtask

    task automatic report(input string name, input int failures);
        if (failures == 0) $display("PASS %s", name);
        else $display("FAIL %s (%0d mismatches)", name, failures);
        errors += failures;
    endtask

    initial begin
        int failures;
        int start;
        int sum;
        int count;
        int low;
        int high;
        int words[];
        real delays[];

        // reset: every output known and clear, and held clear while disabled
        failures = 0;
        restart(15616, 0, 0.3, 1, 1);
        enable = 1'b0;
        if ($isunknown(locked) || $isunknown(lost) || $isunknown(frequency_ok) || $isunknown(phase_ok) ||
            $isunknown(frequency_error) || $isunknown(balance)) failures++;
        if (locked !== 1'b0 || lost !== 1'b0 || frequency_ok !== 1'b0 || phase_ok !== 1'b0 ||
            frequency_error !== 8'sd0 || balance !== 8'sd0) failures++;
        repeat (300) @(negedge clk);
        if (locked !== 1'b0 || lost_pulses != 0 || frequency_ok !== 1'b0 || phase_ok !== 1'b0) failures++;
        failures += unknowns;
        report("lock_reset_values", failures);

        // known answer at 15.25 exactly: 976 counts a window on both sides, an alternating
        // detector, lock at the end of the second window after the priming cycle
        failures = 0;
        restart(15616, 0, 0.3, 1, 2);
        start = edges;
        for (int w = 1; w <= 6; w++) begin
            repeat (w == 1 ? 65 : 64) @(negedge clk);
            if (frequency_error !== 8'sd0 || balance !== 8'sd0 || frequency_ok !== 1'b1 || phase_ok !== 1'b1) begin
                $display("  window %0d: frequency error %0d balance %0d", w, frequency_error, balance);
                failures++;
            end
            if (locked !== (w >= 2)) begin
                $display("  window %0d: locked %b", w, locked);
                failures++;
            end
        end
        if (first_lock - start != 129) begin
            $display("  lock after %0d cycles, want 129", first_lock - start);
            failures++;
        end
        failures += unknowns + lost_pulses;
        report("lock_known_answer_15_25", failures);

        // a ring 3 counts a window fast or slow: the error reads 2 to 4 with the right sign and
        // averages exactly 3, and no lock
        failures = 0;
        for (int s = 0; s < 2; s++) begin
            restart(15 * 1024 + 341, s == 0 ? 3 : -3, 0.6, 1, 3 + s);
            to_window_end();
            sum = 0;
            low = 100;
            high = -100;
            for (int w = 0; w < 32; w++) begin
                repeat (64) @(negedge clk);
                sum += frequency_error;
                if (frequency_error < low) low = frequency_error;
                if (frequency_error > high) high = frequency_error;
            end
            $display("  %s3 counts: errors %0d to %0d, sum over 32 windows %0d", s == 0 ? "+" : "-", low, high, sum);
            if (s == 0 && (low < 2 || high > 4 || sum < 95 || sum > 97)) failures++;
            if (s == 1 && (low < -4 || high > -2 || sum < -97 || sum > -95)) failures++;
            if (locked_cycles != 0 || frequency_ok !== 1'b0) failures++;
        end
        report("lock_frequency_error_sign", failures);

        // 2 counts a window either way never locks, over channels and insertion delays
        failures = 0;
        words  = '{15616, 15 * 1024 + 16, 15 * 1024 + 1, 16 * 1024};
        delays = '{0.0, 0.2, 0.45, 0.7, 0.95};
        foreach (words[w]) begin
            foreach (delays[d]) begin
                for (int s = 0; s < 2; s++) begin
                    restart(words[w], s == 0 ? 2 : -2, delays[d], 1, 10 + 10 * w + 2 * d + s);
                    jitter_ps = 3.0;
                    repeat (64 * 24) @(negedge clk);
                    if (locked_cycles != 0) begin
                        $display("  fcw %0d, %0d counts, delay %0.2f: locked for %0d cycles", words[w],
                                 s == 0 ? 2 : -2, delays[d], locked_cycles);
                        failures++;
                    end
                end
            end
        end
        report("lock_off_by_2_counts_never_locks", failures);

        // a whole count a cycle off is 64 a window, and must not alias to zero
        failures = 0;
        for (int s = 0; s < 2; s++) begin
            restart(15616, s == 0 ? 64 : -64, 0.3, 1, 30 + s);
            to_window_end();
            repeat (64 * 4) @(negedge clk);
            if (frequency_error !== (s == 0 ? 8'sd64 : -8'sd64) || locked_cycles != 0) begin
                $display("  %0d counts a window reads %0d", s == 0 ? 64 : -64, frequency_error);
                failures++;
            end
        end
        report("lock_whole_cycle_not_aliased", failures);

        // 20,000 cycles at 1/64, 1/4 and 1/1024 while the insertion delay sweeps a whole DCO
        // period, with 3 ps of jitter on the retiming edge: lock within three windows, never lost
        failures = 0;
        words = '{15 * 1024 + 16, 15616, 15 * 1024 + 1};
        foreach (words[w]) begin
            restart(words[w], 0, 0.0, 0, 40 + w);
            sweep     = 1.0 / 20000.0;
            jitter_ps = 3.0;
            start     = edges;
            repeat (20000) @(negedge clk);
            $display("  fcw %0d: locked after %0d cycles, %0d falls, %0d of %0d cycles in lock, %0d windows off by one",
                     words[w], first_lock - start, falls, locked_cycles, edges - start, off_by_one);
            if (first_lock < 0 || first_lock - start > 3 * 64 + 1 || falls != 0 || lost_pulses != 0) failures++;
            failures += unknowns;
        end
        report("lock_held_20000_cycles_fractional", failures);

        // the detector reads late on every edge, or early nine times in ten: no lock
        failures = 0;
        for (int m = 2; m <= 4; m++) begin
            restart(15616, 0, 0.3, m, 50 + m);
            repeat (64 * 30) @(negedge clk);
            $display("  detector mode %0d: balance %0d, locked for %0d cycles", m, balance, locked_cycles);
            if (locked_cycles != 0 || phase_ok !== 1'b0 || frequency_ok !== 1'b1) failures++;
        end
        if (balance > -32 && balance < 32) failures++;
        report("lock_unbalanced_detector_never_locks", failures);

        // one failing window is tolerated: a slip of 3 counts, a good window, a stuck detector
        failures = 0;
        restart(15616, 0, 0.3, 0, 60);
        repeat (64 * 4) @(negedge clk);
        if (locked !== 1'b1) failures++;
        verdict();
        repeat (20) @(negedge clk);
        phase = phase + 3 * UNIT;
        verdict();
        if (frequency_ok !== 1'b0 || phase_ok !== 1'b1 || frequency_error !== 8'sd3) begin
            $display("  the slip reads %0d", frequency_error);
            failures++;
        end
        verdict();
        if (frequency_ok !== 1'b1 || phase_ok !== 1'b1) failures++;
        decisions = 2;
        verdict();
        decisions = 0;
        if (phase_ok !== 1'b0 || frequency_ok !== 1'b1) failures++;
        repeat (64 * 6) @(negedge clk);
        if (locked !== 1'b1 || falls != 0 || lost_pulses != 0) failures++;
        failures += unknowns;
        report("lock_single_failure_tolerated", failures);

        // two failing windows in a row: lost on the second verdict, once, then lock again after two
        // good windows; frequency twice, phase twice, frequency then phase
        for (int k = 0; k < 3; k++) begin
            failures = 0;
            restart(15616, 0, 0.3, 0, 70 + k);
            jitter_ps = 3.0;
            repeat (64 * 4) @(negedge clk);
            if (locked !== 1'b1) failures++;
            verdict();
            if (k != 1) offset_counts = 4;
            else decisions = 2;
            verdict();
            if (locked !== 1'b1 || lost_pulses != 0 || (k != 1 ? frequency_ok : phase_ok) !== 1'b0) failures++;
            if (k == 2) begin
                offset_counts = 0;
                decisions = 3;
            end
            start = edges;
            verdict();
            if (locked !== 1'b0 || lost_pulses != 1 || lost_at != start + 64) begin
                $display("  case %0d: locked %b, %0d lost pulses, lost %0d cycles after the first failure", k,
                         locked, lost_pulses, lost_at - start);
                failures++;
            end
            offset_counts = 0;
            decisions = 0;
            start = edges;
            first_lock = -1;
            repeat (64 * 4) @(negedge clk);
            if (locked !== 1'b1 || lost_pulses != 1 || first_lock < 0 || first_lock - start > 3 * 64) failures++;
            failures += unknowns;
            case (k)
                0: report("lock_lost_after_two_frequency_failures", failures);
                1: report("lock_lost_after_two_phase_failures", failures);
                default: report("lock_lost_after_frequency_then_phase_failure", failures);
            endcase
        end

        // disabled: lock clears at once without a lost pulse, and is found again from the start
        failures = 0;
        restart(15616, 0, 0.3, 1, 80);
        repeat (64 * 3) @(negedge clk);
        if (locked !== 1'b1) failures++;
        enable = 1'b0;
        @(negedge clk);
        if (locked !== 1'b0 || lost_pulses != 0 || frequency_ok !== 1'b0 || phase_ok !== 1'b0) failures++;
        repeat (100) @(negedge clk);
        enable = 1'b1;
        start = edges;
        first_lock = -1;
        repeat (64 * 3) @(negedge clk);
        if (locked !== 1'b1 || lost_pulses != 0 || first_lock - start != 129) failures++;
        report("lock_enable_clears", failures);

        $display("DONE tb_lock errors=%0d", errors);
        $finish;
    end

endmodule
