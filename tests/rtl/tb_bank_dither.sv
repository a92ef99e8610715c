`timescale 1ps/1ps

module tb_bank_dither;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [9:0] fraction;
    logic [3:0] cells;

    casinj_bank_dither #(.WIDTH(10)) dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .fraction (fraction),
        .cells    (cells)
    );

    always #10000 clk = ~clk;

    int errors = 0;

    function automatic int count_on(input logic [3:0] value);
        return int'(value[0]) + int'(value[1]) + int'(value[2]) + int'(value[3]);
    endfunction

    function automatic bit thermometer(input logic [3:0] value);
        return value == 4'b0000 || value == 4'b0001 || value == 4'b0011 ||
               value == 4'b0111 || value == 4'b1111;
    endfunction

    task automatic restart;
        rst_n = 1'b0;
        #1000;
        @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic report(input string name, input int failures);
        if (failures == 0) $display("PASS %s", name);
        else $display("FAIL %s (%0d mismatches)", name, failures);
        errors += failures;
    endtask

    int values[] = '{0, 1, 3, 255, 256, 257, 511, 512, 600, 767, 768, 1000, 1023};

    // cells are sampled where the falling-edge register of the top takes them
    initial begin
        int     failures;
        longint sum;
        longint target;
        longint worst;
        int     seed;
        int     value;

        // constant fractions: 256 cycles of cells sum to the fraction exactly (a cell is 256 units)
        failures = 0;
        fraction = 10'd0;
        foreach (values[i]) begin
            fraction = 10'(values[i]);
            restart();
            sum = 0;
            for (int n = 0; n < 4096; n++) begin
                if (!thermometer(cells) || count_on(cells) < values[i] / 256 ||
                    count_on(cells) > values[i] / 256 + 1) failures++;
                sum += count_on(cells);
                if (n == 255 && sum * 256 != 256 * values[i]) begin
                    $display("  fraction %0d: 256-cycle sum %0d cells, want %0d", values[i], sum, values[i]);
                    failures++;
                end
                @(negedge clk);
            end
            if (sum * 256 != 4096 * values[i]) begin
                $display("  fraction %0d: average %f, want %f", values[i], sum * 256.0 / 4096, values[i] * 1.0);
                failures++;
            end
        end
        report("bank_dither_average_constant", failures);

        // a moving fraction: the integrated error stays under one cell
        failures = 0;
        seed   = 7;
        value  = 500;
        sum    = 0;
        target = 0;
        worst  = 0;
        fraction = 10'(value);
        restart();
        for (int n = 0; n < 20000; n++) begin
            value = value + $dist_uniform(seed, -40, 40);
            if (value < 0) value = 0;
            if (value > 1023) value = 1023;
            fraction = 10'(value);
            #1;
            sum    += 256 * count_on(cells);
            target += value;
            if (sum - target > worst) worst = sum - target;
            if (target - sum > worst) worst = target - sum;
            if (!thermometer(cells)) failures++;
            @(negedge clk);
        end
        if (worst >= 256) begin
            $display("  integrated error reached %0d units of 1/1024 LSB", worst);
            failures++;
        end
        report("bank_dither_average_moving", failures);

        $display("DONE tb_bank_dither errors=%0d", errors);
        $finish;
    end

endmodule
