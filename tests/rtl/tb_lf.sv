`timescale 1ps/1ps

module tb_lf;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        update;
    logic        early;
    logic        injection;
    logic [3:0]  ki_shift;
    logic [3:0]  kp_shift;
    logic [15:0] preset;
    logic [7:0]  fine;
    logic [9:0]  fraction;
    logic [15:0] word_live;

    casinj_lf dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .load      (1'b0),
        .update    (update),
        .early     (early),
        .injection (injection),
        .ki_shift  (ki_shift),
        .kp_shift  (kp_shift),
        .preset    (preset),
        .fine      (fine),
        .fraction  (fraction),
        .word_live (word_live)
    );

    always #10000 clk = ~clk;

    int errors = 0;

    // fine word in units of 2^-16 LSB
    function automatic longint word_of();
        return longint'(fine) * 65536 + longint'(fraction) * 64 + longint'(dut.word[5:0]);
    endfunction

    task automatic restart(input logic mode, input int ki, input int kp, input int start);
        update    = 1'b0;
        early     = 1'b0;
        injection = mode;
        ki_shift  = 4'(ki);
        kp_shift  = 4'(kp);
        preset    = 16'(start);
        rst_n     = 1'b0;
        #1000;
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic report(input string name, input int failures);
        if (failures == 0) $display("PASS %s", name);
        else $display("FAIL %s (%0d mismatches)", name, failures);
        errors += failures;
    endtask

    initial begin
        int     failures;
        longint want;
        longint last;
        int     top_seen;

        // injection: integral only, early raises the word by 2^-ki LSB a cycle
        failures = 0;
        restart(1'b1, 8, 0, 16'h8000);
        if (word_of() != 128 * 65536) failures++;
        @(negedge clk);
        update = 1'b1;
        early  = 1'b1;
        for (int n = 1; n <= 100; n++) begin
            @(negedge clk);
            want = 128 * 65536 + n * 256;
            if (word_of() != want) begin
                if (failures < 3) $display("  cycle %0d: word %0d, want %0d", n, word_of(), want);
                failures++;
            end
        end
        if (fine !== 8'd128 || word_live !== 16'h8064) failures++;
        report("lf_integral_sign_early_rises", failures);

        failures = 0;
        early = 1'b0;
        for (int n = 1; n <= 300; n++) begin
            @(negedge clk);
            want = 128 * 65536 + (100 - n) * 256;
            if (word_of() != want) failures++;
        end
        if (fine !== 8'd127) failures++;
        report("lf_integral_sign_late_falls", failures);

        // hold without update
        failures = 0;
        update = 1'b0;
        last = word_of();
        for (int n = 0; n < 20; n++) begin
            @(negedge clk);
            early = n[0];
            if (word_of() != last) failures++;
        end
        report("lf_hold_without_update", failures);

        // fallback: proportional step 2^-kp LSB on top of the integral
        failures = 0;
        restart(1'b0, 8, 1, 16'h8000);
        @(negedge clk);
        update = 1'b1;
        early  = 1'b1;
        @(negedge clk);
        if (word_of() != 128 * 65536 + 256 + 32768) failures++;
        early = 1'b0;
        @(negedge clk);
        if (word_of() != 128 * 65536 - 32768) failures++;
        update = 1'b0;
        @(negedge clk);
        if (word_of() != 128 * 65536) failures++;
        report("lf_fallback_proportional", failures);

        // injection never adds the proportional step
        failures = 0;
        restart(1'b1, 15, 0, 16'h8000);
        @(negedge clk);
        update = 1'b1;
        early  = 1'b1;
        @(negedge clk);
        if (word_of() != 128 * 65536 + 2) failures++;
        report("lf_injection_integral_only", failures);

        // saturation at the top: stays at 255 + 65535/65536, leaves it at the first late sample
        failures = 0;
        restart(1'b1, 0, 0, 16'hf000);
        @(negedge clk);
        update   = 1'b1;
        early    = 1'b1;
        last     = word_of();
        top_seen = 0;
        for (int n = 0; n < 40; n++) begin
            @(negedge clk);
            if (word_of() < last) failures++;
            last = word_of();
            if (fine == 8'd255) top_seen++;
        end
        if (word_of() != 256 * 65536 - 1 || top_seen < 20) failures++;
        early = 1'b0;
        @(negedge clk);
        if (fine !== 8'd254) begin
            $display("  after the first late sample fine is %0d", fine);
            failures++;
        end
        report("lf_saturation_top", failures);

        // saturation at zero
        failures = 0;
        restart(1'b1, 0, 0, 16'h0a80);
        @(negedge clk);
        update = 1'b1;
        early  = 1'b0;
        last   = word_of();
        for (int n = 0; n < 40; n++) begin
            @(negedge clk);
            if (word_of() > last) failures++;
            last = word_of();
        end
        if (word_of() != 0) failures++;
        early = 1'b1;
        @(negedge clk);
        if (fine !== 8'd1) failures++;
        report("lf_saturation_bottom", failures);

        // fallback at the top: the proportional step is clipped, never wrapped
        failures = 0;
        restart(1'b0, 0, 0, 16'hfe00);
        @(negedge clk);
        update = 1'b1;
        early  = 1'b1;
        for (int n = 0; n < 10; n++) begin
            @(negedge clk);
            if (fine < 8'd254) failures++;
        end
        if (word_of() != 256 * 65536 - 1) failures++;
        early = 1'b0;
        @(negedge clk);
        if (fine !== 8'd253) failures++;
        report("lf_saturation_fallback", failures);

        $display("DONE tb_lf errors=%0d", errors);
        $finish;
    end

endmodule
