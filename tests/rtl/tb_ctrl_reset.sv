`timescale 1ps/1ps

module tb_ctrl_reset;

    logic        clk = 1'b0;
    logic        rstn;
    logic [1:0]  reg_ready;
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

    // the product's start, with the sequencer
    casinj_ctrl dut (.*);

    // the preset start (the sequencer not built), driven by the same inputs, for its own case
    logic        preset_en;
    logic        preset_inj_en;
    logic [63:0] preset_rest;

    casinj_ctrl #(.PRESET_START(1'b1)) preset (
        .clk (clk), .rstn (rstn), .reg_ready (reg_ready), .addr (addr), .wdata (wdata), .we (we),
        .rdata (), .det (det), .cnt (cnt), .snap (snap),
        .en (preset_en), .cnt_rstn (), .inj_en (preset_inj_en), .coarse (), .fine (), .dsm (),
        .dtc_code (), .pcw (), .stg (), .trim0 (), .trim1 (), .trim2 (), .dith0 (), .dith1 (),
        .dith2 ()
    );

    assign analog = {en, cnt_rstn, inj_en, coarse, fine, dsm, dtc_code, pcw, stg,
                     trim0, trim1, trim2, dith0, dith1, dith2};

    output_checks checks (
        .clk    (clk),
        .rstn   (rstn),
        .analog (analog),
        .rdata  (rdata)
    );

    always #10000 clk = ~clk;

    localparam logic [63:0] RESET_OUTPUTS = {1'b0, 1'b0, 1'b0, 5'd16, 8'd128, 4'd0, 9'd0, 6'd0, 2'd0,
                                             6'd32, 6'd32, 6'd32, 3'd4, 3'd4, 3'd4};

    // launched at the falling edges after reset: acc 0, then R1 at 15.25 with g = 256.0; cnt held
    // at 0 moves the count by -15 at alignment, from the fourth launch on
    int want_code[]  = '{0, 64, 128, 192, 0};
    int want_stage[] = '{0, 2, 1, 0, 0};
    int want_pcw[]   = '{62, 13, 28, 29, 44};

    int errors = 0;

    task automatic report(input string name, input int failures);
        if (failures == 0) $display("PASS %s", name);
        else $display("FAIL %s (%0d mismatches)", name, failures);
        errors += failures;
    endtask

    initial begin
        int failures;

        // inputs unknown while reset is held
        rstn  = 1'b0;
        reg_ready = 'x;
        addr  = 'x;
        wdata = 'x;
        we    = 'x;
        det   = 'x;
        cnt   = 'x;
        snap  = 'x;
        #1;
        failures = 0;
        if (analog !== RESET_OUTPUTS || rdata !== 16'd0) failures++;
        #95000;
        if (analog !== RESET_OUTPUTS || rdata !== 16'd0) failures++;
        report("ctrl_reset_values", failures);

        // release between edges with known inputs, the regulators not yet ready
        reg_ready = 2'b00;
        addr  = 5'd0;
        wdata = 16'd0;
        we    = 1'b0;
        det   = 3'b000;
        cnt   = 6'd0;
        snap  = 6'd0;
        #3000;
        rstn = 1'b1;

        // the first launches after reset
        failures = 0;
        @(posedge en);
        if (inj_en !== 1'b0) failures++;
        for (int n = 0; n < 5; n++) begin
            #1;
            if (dtc_code != want_code[n] || stg != want_stage[n] || pcw != want_pcw[n]) begin
                $display("  launch %0d: code %0d stage %0d pcw %0d, want %0d %0d %0d",
                         n, dtc_code, stg, pcw, want_code[n], want_stage[n], want_pcw[n]);
                failures++;
            end
            @(negedge clk);
        end
        report("ctrl_launch_sequence_15_25", failures);

        // preset start: injection enabled from the fourth launch after reset, never before;
        // with the sequencer, injection stays off while it settles the supplies
        failures = 0;
        rstn = 1'b0;
        #7000;
        rstn = 1'b1;
        @(posedge preset_en);
        for (int n = 0; n < 8; n++) begin
            #1;
            if (preset_inj_en !== (n >= 3)) begin
                $display("  launch %0d: inj_en %b", n, preset_inj_en);
                failures++;
            end
            @(negedge clk);
        end
        report("ctrl_inj_en_after_alignment", failures);
        failures = 0;
        rstn = 1'b0;
        #7000;
        rstn = 1'b1;
        @(posedge en);
        for (int n = 0; n < 8; n++) begin
            #1;
            if (inj_en !== 1'b0) begin
                $display("  launch %0d: inj_en %b with the sequencer settling", n, inj_en);
                failures++;
            end
            @(negedge clk);
        end
        report("ctrl_inj_en_off_while_sequencer_settles", failures);

        // run with moving detector inputs, then assert reset away from any edge
        failures = 0;
        for (int n = 0; n < 300; n++) begin
            @(posedge clk);
            #3000;
            det  = 3'($urandom);
            cnt  = 6'($urandom);
            snap = 6'($urandom);
            addr = 5'($urandom % 24);
            // ready toggles away from the clock edges, as an asynchronous input may
            reg_ready = 2'($urandom);
        end
        #4321;
        rstn = 1'b0;
        #1;
        if (analog !== RESET_OUTPUTS) begin
            $display("  outputs after asynchronous reset: %h, want %h", analog, RESET_OUTPUTS);
            failures++;
        end
        #2;
        if (rdata !== 16'd0) failures++;
        report("ctrl_asynchronous_reset", failures);

        rstn = 1'b1;
        repeat (20) @(posedge clk);
        #1000;
        checks.summary();
        $display("DONE tb_ctrl_reset errors=%0d", errors);
        $finish;
    end

endmodule
