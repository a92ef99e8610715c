`timescale 1ps/1ps

module tb_skew_cal;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       load;
    logic       update;
    logic [1:0] stage;
    logic       early;
    logic [3:0] step_shift;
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

    casinj_skew_cal dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .load       (load),
        .update     (update),
        .stage      (stage),
        .early      (early),
        .step_shift (step_shift),
        .amplitude  (amplitude),
        .preset0    (preset0),
        .preset1    (preset1),
        .preset2    (preset2),
        .trim0      (trim0),
        .trim1      (trim1),
        .trim2      (trim2),
        .dith0      (dith0),
        .dith1      (dith1),
        .dith2      (dith2)
    );

    always #10000 clk = ~clk;

    int errors = 0;

    // the first xorshift32 outputs from seed 2463534242
    logic [31:0] first_states[] = '{32'h2b1f4d63, 32'h94dacb7a, 32'h7b0859a0, 32'h77b0567e, 32'hd28ab0e1};

    function automatic longint level_sum();
        return longint'(dut.level[0]) + longint'(dut.level[1]) + longint'(dut.level[2]);
    endfunction

    function automatic int trim_sum();
        return int'(trim0) + int'(trim1) + int'(trim2);
    endfunction

    task automatic restart(input int p0, input int p1, input int p2, input int shift);
        update     = 1'b0;
        load       = 1'b0;
        stage      = 2'd0;
        early      = 1'b0;
        step_shift = 4'(shift);
        amplitude  = 2'd3;
        preset0    = 6'(p0);
        preset1    = 6'(p1);
        preset2    = 6'(p2);
        rst_n      = 1'b0;
        #1000;
        @(negedge clk);
        rst_n = 1'b1;
        load  = 1'b1;
        @(negedge clk);
        load = 1'b0;
    endtask

    task automatic report(input string name, input int failures);
        if (failures == 0) $display("PASS %s", name);
        else $display("FAIL %s (%0d mismatches)", name, failures);
        errors += failures;
    endtask

    initial begin
        int          failures;
        int          seed;
        int          last0;
        int          histogram[8];
        longint      total;
        logic [31:0] model;
        logic [2:0]  want0;
        logic [2:0]  want1;
        logic [2:0]  want2;
        int          levels;
        int          low;
        bit          allowed;
        real         share;

        // early lowers the selected trim by 2^-shift and raises the other two by half as much
        failures = 0;
        restart(32, 32, 32, 0);
        update = 1'b1;
        stage  = 2'd0;
        early  = 1'b1;
        for (int n = 0; n < 4; n++) @(negedge clk);
        if (trim0 !== 6'd28 || trim1 !== 6'd34 || trim2 !== 6'd34) begin
            $display("  early on stage 0: trims %0d %0d %0d, want 28 34 34", trim0, trim1, trim2);
            failures++;
        end
        stage = 2'd2;
        early = 1'b0;
        for (int n = 0; n < 2; n++) @(negedge clk);
        if (trim0 !== 6'd27 || trim1 !== 6'd33 || trim2 !== 6'd36) begin
            $display("  late on stage 2: trims %0d %0d %0d, want 27 33 36", trim0, trim1, trim2);
            failures++;
        end
        report("skew_cal_sign", failures);

        // the mean stays at mid-code under any sequence of samples
        failures = 0;
        restart(32, 32, 32, 5);
        update = 1'b1;
        seed   = 11;
        for (int n = 0; n < 20000; n++) begin
            stage = 2'($urandom(seed) % 3);
            early = $dist_uniform(seed, 0, 99) < (stage == 2'd1 ? 70 : 45);
            @(negedge clk);
            if (level_sum() != 96 * 65536 || trim_sum() < 95 || trim_sum() > 97) failures++;
        end
        if (trim1 > 6'd20) begin
            $display("  stage 1 biased early ends at %0d", trim1);
            failures++;
        end
        report("skew_cal_mean_held", failures);

        // a stage driven late rails at 63 and stays there, no wrap, mean kept
        failures = 0;
        restart(32, 32, 32, 0);
        update = 1'b1;
        stage  = 2'd0;
        early  = 1'b0;
        last0  = 32;
        for (int n = 0; n < 200; n++) begin
            @(negedge clk);
            if (trim0 < last0 || level_sum() != 96 * 65536) failures++;
            last0 = trim0;
        end
        if (trim0 !== 6'd63) failures++;
        report("skew_cal_saturation_top", failures);

        // presets at the limits: updates past a rail are dropped
        failures = 0;
        restart(63, 0, 33, 0);
        if (trim0 !== 6'd63 || trim1 !== 6'd0 || trim2 !== 6'd33) failures++;
        update = 1'b1;
        stage  = 2'd1;
        early  = 1'b1;
        for (int n = 0; n < 50; n++) begin
            @(negedge clk);
            if (trim0 !== 6'd63 || trim1 !== 6'd0 || trim2 !== 6'd33) failures++;
        end
        stage = 2'd0;
        early = 1'b0;
        for (int n = 0; n < 50; n++) begin
            @(negedge clk);
            if (trim0 !== 6'd63 || trim1 !== 6'd0 || trim2 !== 6'd33) failures++;
        end
        stage = 2'd2;
        early = 1'b1;
        for (int n = 0; n < 50; n++) begin
            @(negedge clk);
            if (trim0 !== 6'd63 || trim1 !== 6'd0 || trim2 !== 6'd33) failures++;
        end
        stage = 2'd0;
        early = 1'b1;
        @(negedge clk);
        if (trim0 !== 6'd62 || trim1 !== 6'd1 || trim2 !== 6'd34 || level_sum() != 96 * 65536) failures++;
        report("skew_cal_saturation_limits", failures);

        // no update, no move
        failures = 0;
        restart(20, 40, 36, 0);
        for (int n = 0; n < 50; n++) begin
            stage = 2'(n % 3);
            early = n[1];
            @(negedge clk);
            if (trim0 !== 6'd20 || trim1 !== 6'd40 || trim2 !== 6'd36) failures++;
        end
        report("skew_cal_frozen_without_update", failures);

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
