`timescale 1ps/1ps

module output_checks (
    input logic        clk,
    input logic        rstn,
    input logic [63:0] analog,
    input logic [15:0] rdata
);

    bit     armed = 1'b0;
    time    last_fall = 0;
    int     unknown = 0;
    int     off_edge = 0;
    int     moved_after_rise = 0;
    int     changes = 0;
    int     samples = 0;

    always @(negedge rstn) armed = 1'b1;

    always @(negedge clk) last_fall = $time;

    // any change of an analog-bound output must fall on a falling edge of clk
    always @(analog) begin
        if (armed && rstn === 1'b1) begin
            changes++;
            if ($time != last_fall) begin
                if (off_edge < 5) $display("  outputs moved at %0t ps, last falling edge %0t ps", $time, last_fall);
                off_edge++;
            end
        end
    end

    // sampled just after each rising edge and while the delayed edge is in flight
    always @(posedge clk) begin
        logic [63:0] held;
        held = analog;
        if (armed && rstn === 1'b1) begin
            #1;
            if (analog !== held) moved_after_rise++;
            #2500;
            if (analog !== held) moved_after_rise++;
        end
    end

    always @(clk) begin
        if (armed) begin
            #1;
            samples++;
            if ($isunknown(analog) || $isunknown(rdata)) begin
                if (unknown < 5) $display("  unknown output at %0t ps: %b %b", $time, analog, rdata);
                unknown++;
            end
        end
    end

    task automatic summary;
        if (unknown == 0 && samples > 0) $display("PASS outputs_known");
        else $display("FAIL outputs_known (%0d unknown of %0d samples)", unknown, samples);
        if (off_edge == 0 && changes > 0) $display("PASS outputs_change_on_falling_edge_only");
        else $display("FAIL outputs_change_on_falling_edge_only (%0d of %0d changes)", off_edge, changes);
        if (moved_after_rise == 0 && changes > 0) $display("PASS outputs_steady_after_rising_edge");
        else $display("FAIL outputs_steady_after_rising_edge (%0d)", moved_after_rise);
    endtask

endmodule
