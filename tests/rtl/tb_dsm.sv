`timescale 1ps/1ps

module tb_dsm;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [15:0] fcw;
    logic [15:0] gain;
    logic        align;
    logic [5:0]  cnt;
    logic [1:0]  stage;
    logic [5:0]  pcw;
    logic [5:0]  expected;
    logic [8:0]  code;
    logic [9:0]  residue;
    logic [1:0]  flight_stage;
    logic [5:0]  count_error;

    casinj_dsm dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .fcw          (fcw),
        .gain         (gain),
        .align        (align),
        .cnt          (cnt),
        .stage        (stage),
        .pcw          (pcw),
        .expected     (expected),
        .code         (code),
        .residue      (residue),
        .flight_stage (flight_stage),
        .count_error  (count_error)
    );

    always #10000 clk = ~clk;

    // a third of the period at 762.5 MHz
    localparam real THIRD_PS = 437.2;

    int errors;

    function automatic int code_ps(input int value, input int g);
        return $rtoi(value * THIRD_PS * 128.0 / g + 0.5);
    endfunction

    // reference: the whole phase n * 3 * fcw, then the next third above it
    task automatic reference(input longint n, input int f, input int g, input int shift,
                             output int ref_stage, output int ref_expected, output int ref_code);
        longint total;
        longint k;
        longint residue;
        real    exact;
        total   = n * 3 * f;
        residue = total % 1024;
        k       = total / 1024 + (residue != 0);
        case (k % 3)
            0: ref_stage = 0;
            1: ref_stage = 2;
            default: ref_stage = 1;
        endcase
        ref_expected = int'((k / 3 + shift) % 64);
        exact = g / 128.0 * (1024 - residue) / 1024.0;
        ref_code = residue == 0 ? 0 : $rtoi(exact + 0.5);
        if (ref_code > 511) ref_code = 511;
    endtask

    task automatic restart(input int f, input int g);
        fcw   = 16'(f);
        gain  = 16'(g);
        align = 1'b0;
        cnt   = 6'd0;
        rst_n = 1'b0;
        #1000;
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic step;
        @(posedge clk);
        #1;
    endtask

    task automatic report(input string name, input int failures);
        if (failures == 0) $display("PASS %s", name);
        else $display("FAIL %s (%0d mismatches)", name, failures);
        errors += failures;
    endtask

    // known answer over the first cycles
    task automatic known_answer(input string name, input int f, input int count,
                                input int want_code[], input int want_ps[],
                                input int want_stage[], input int want_expected[]);
        int failures = 0;
        restart(f, 32768);
        for (int n = 0; n < count; n++) begin
            step();
            if (code != want_code[n] || code_ps(code, 32768) != want_ps[n] || stage != want_stage[n] ||
                expected != want_expected[n] || pcw != 6'(want_expected[n] - 2)) begin
                $display("  %s cycle %0d: %0d ps (code %0d) stage %0d expected %0d pcw %0d, want %0d ps stage %0d expected %0d",
                         name, n + 1, code_ps(code, 32768), code, stage, expected, pcw,
                         want_ps[n], want_stage[n], want_expected[n]);
                failures++;
            end
        end
        report(name, failures);
    endtask

    // every cycle against the reference, with the pipeline of the edge in flight
    task automatic sweep(input string name, input int f, input int g, input int cycles);
        int failures = 0;
        int ref_stage, ref_expected, ref_code;
        int last_stage;
        restart(f, g);
        last_stage = -1;
        for (int n = 1; n <= cycles; n++) begin
            step();
            reference(n, f, g, 0, ref_stage, ref_expected, ref_code);
            if (stage != ref_stage || expected != ref_expected || code != ref_code ||
                residue != 10'(longint'(n) * 3 * f % 1024) || pcw != 6'(ref_expected - 2) ||
                (last_stage >= 0 && flight_stage != last_stage)) begin
                if (failures < 5)
                    $display("  %s cycle %0d: stage %0d expected %0d code %0d, want %0d %0d %0d",
                             name, n, stage, expected, code, ref_stage, ref_expected, ref_code);
                failures++;
            end
            last_stage = ref_stage;
        end
        report(name, failures);
    endtask

    // g = 256.0: 64 codes is 109 ps
    int code_1525[]     = '{64, 128, 192, 0};
    int ps_1525[]       = '{109, 219, 328, 0};
    int stage_1525[]    = '{2, 1, 0, 0};
    int expected_1525[] = '{15, 30, 46, 61};
    int code_near[]     = '{255, 255, 254};
    int ps_near[]       = '{435, 435, 434};
    int stage_near[]    = '{2, 2, 2};
    int expected_near[] = '{15, 30, 45};
    int code_16[]       = '{0, 0, 0, 0, 0};
    int ps_16[]         = '{0, 0, 0, 0, 0};
    int stage_16[]      = '{0, 0, 0, 0, 0};
    int expected_16[]   = '{16, 32, 48, 0, 16};

    initial begin
        int failures;
        int ref_stage, ref_expected, ref_code;
        errors = 0;

        known_answer("dsm_known_answer_15_25", 15616, 4, code_1525, ps_1525, stage_1525, expected_1525);
        known_answer("dsm_known_answer_15_plus_1_1024", 15361, 3, code_near, ps_near, stage_near, expected_near);
        known_answer("dsm_known_answer_16_0", 16384, 5, code_16, ps_16, stage_16, expected_16);

        // 15 + 1/1024 stays on stage 2 for 341 cycles, then moves to stage 1
        failures = 0;
        restart(15361, 32768);
        for (int n = 1; n <= 342; n++) begin
            step();
            if (n <= 341 && stage != 2) failures++;
            if (n == 342 && stage != 1) failures++;
        end
        report("dsm_stage_run_15_plus_1_1024", failures);

        sweep("dsm_sweep_15_25", 15616, 32768, 2000);
        sweep("dsm_sweep_15_plus_1_1024", 15361, 32768, 5000);
        sweep("dsm_sweep_16_0", 16384, 32768, 500);
        sweep("dsm_sweep_14_0", 14336, 32768, 500);
        sweep("dsm_sweep_15_341_1024", 15701, 32768, 3000);
        sweep("dsm_sweep_15_1023_1024", 16383, 32768, 3000);
        sweep("dsm_sweep_gain_9_7", 15616 + 64, 16'h4d9b, 3000);
        sweep("dsm_sweep_gain_full", 15379, 16'hffff, 3000);
        sweep("dsm_sweep_gain_small", 15379, 16'h0040, 1000);

        // rebase: count error applied once shifts the expected count and nothing else
        failures = 0;
        restart(15701, 32768);
        for (int n = 1; n <= 40; n++) step();
        @(negedge clk);
        cnt   = 6'(int'(dut.flight_expected) + 23);
        align = 1'b1;
        if (count_error != 6'd23) failures++;
        step();
        align = 1'b0;
        for (int n = 41; n <= 400; n++) begin
            reference(n, 15701, 32768, 23, ref_stage, ref_expected, ref_code);
            if (stage != ref_stage || expected != ref_expected || code != ref_code) failures++;
            @(negedge clk);
            cnt = 6'(int'(dut.flight_expected));
            if (count_error != 6'd0) failures++;
            step();
        end
        report("dsm_rebase", failures);

        $display("DONE tb_dsm errors=%0d", errors);
        $finish;
    end

endmodule
