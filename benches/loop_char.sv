`timescale 1ps/1ps

// static codes for characterising the loop's blocks: each line of the schedule file holds
// "transitions coarse fine dtc_code", applied once the reference has made that many transitions
// (0 from the start); injection and windows stay off. Changes follow the reference only, since
// d_cosim cannot go back in time for an event of its own.
module loop_char #(
    parameter string       SCHEDULE    = "schedule.txt",
    parameter logic [5:0]  TRIM0_RESET = 6'd32,
    parameter logic [5:0]  TRIM1_RESET = 6'd32,
    parameter logic [5:0]  TRIM2_RESET = 6'd32
) (
    input  logic       clk,
    input  logic       rstn,
    input  logic [2:0] det,
    input  logic [5:0] cnt,
    input  logic [5:0] snap,
    output logic       en,
    output logic       cnt_rstn,
    output logic       inj_en,
    output logic [4:0] coarse,
    output logic [7:0] fine,
    output logic [3:0] dsm,
    output logic [8:0] dtc_code,
    output logic [5:0] pcw,
    output logic [1:0] stg,
    output logic [5:0] trim0,
    output logic [5:0] trim1,
    output logic [5:0] trim2,
    output logic [2:0] dith0,
    output logic [2:0] dith1,
    output logic [2:0] dith2
);

    integer at [0:15];
    integer band [0:15];
    integer word [0:15];
    integer code [0:15];
    integer entries;
    integer handle;
    integer transitions;
    logic   clk_clean;

    deglitch #(.HOLD(2000)) clk_filter (.raw(clk), .clean(clk_clean));

    task automatic apply(input integer count);
        for (int index = 0; index < entries; index++)
            if (at[index] == count) begin
                coarse   = band[index][4:0];
                fine     = word[index][7:0];
                dtc_code = code[index][8:0];
            end
    endtask

    initial begin
        en          = 1'b1;
        cnt_rstn    = 1'b0;
        inj_en      = 1'b0;
        dsm         = 4'd0;
        pcw         = 6'd0;
        stg         = 2'd3;
        trim0       = TRIM0_RESET;
        trim1       = TRIM1_RESET;
        trim2       = TRIM2_RESET;
        dith0       = 3'd4;
        dith1       = 3'd4;
        dith2       = 3'd4;
        transitions = 0;
        entries     = 0;
        handle      = $fopen(SCHEDULE, "r");
        if (handle == 0) $fatal(1, "no schedule %s", SCHEDULE);
        while (entries < 16 && $fscanf(handle, "%d %d %d %d\n", at[entries], band[entries],
                                       word[entries], code[entries]) == 4)
            entries++;
        $fclose(handle);
        apply(0);
    end

    // the filter's own start at time 0 is no transition of the reference
    always @(clk_clean)
        if ($time > 0) begin
            transitions++;
            apply(transitions);
        end

endmodule
