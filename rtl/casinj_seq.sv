`timescale 1ps/1ps

module casinj_seq #(
    parameter logic [15:0] FCW_RESET      = 16'd15616,
    parameter logic [4:0]  COARSE_RESET   = 5'd16,
    // 20 us, the regulators' slowest start with margin
    parameter int          READY_TIMEOUT  = 1000,
    parameter int          BAND_WAIT      = 4,
    parameter int          SHORT_COUNT    = 8,
    parameter int          LONG_COUNT     = 64,
    parameter int          QUIET          = 16,
    parameter int          LOCK_TIMEOUT   = 2048,
    parameter int          RAIL_CYCLES    = 32,
    parameter int          SLIP_CYCLES    = 16,
    parameter int          PAUSE          = 4,
    parameter int          COMPANION_REACH = 192,
    parameter int          NEAR_MOVE      = 8,
    parameter int          LIVE_MOVE      = 1,
    parameter logic [1:0]  CAL_DITHER     = 2'd0
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        supplies_ready,

    input  logic [15:0] fcw,
    input  logic        fcw_write,
    input  logic        injection,
    input  logic        mode_write,
    input  logic [1:0]  dither,
    input  logic        dither_write,
    input  logic [15:0] gain_preset,

    input  logic [5:0]  snap,
    input  logic [5:0]  count_error,
    input  logic        early,
    input  logic        aligned,
    input  logic [7:0]  fine,
    input  logic        locked,
    input  logic        lock_lost,
    input  logic        frequency_ok,
    input  logic [15:0] gain,
    input  logic        dtc_cal_done,
    input  logic        dtc_cal_converged,
    input  logic        skew_done,
    input  logic        skew_timed_out,
    input  logic        skew_fail,
    input  logic        trim_railed,
    input  logic signed [15:0] skew_kick,
    input  logic        skew_kick_valid,
    input  logic [15:0] fine_live,

    output logic [15:0] fcw_live,
    output logic [4:0]  band,
    output logic        restart,
    output logic        track,
    output logic        fine_load,
    output logic [15:0] fine_word,
    output logic        inject,
    output logic [1:0]  dither_live,
    output logic        dtc_cal_start,
    output logic        skew_start,
    output logic        skew_release,
    output logic        skew_allowed,
    output logic        cal_abort,
    output logic        lock_clear,
    output logic        follow,
    output logic        gain_load,
    output logic [15:0] gain_value,
    output logic [3:0]  state,
    output logic        cal_fail,
    output logic        count_lost,
    output logic        ready_timeout,
    output logic [15:0] companion
);

    localparam logic [3:0] SETTLING    = 4'd0;
    localparam logic [3:0] SEARCHING   = 4'd1;
    localparam logic [3:0] CHOOSING    = 4'd2;
    localparam logic [3:0] ACQUIRING   = 4'd3;
    localparam logic [3:0] LOCKING     = 4'd4;
    localparam logic [3:0] GAIN_CAL    = 4'd5;
    localparam logic [3:0] SKEW_CAL    = 4'd6;
    localparam logic [3:0] SCALING     = 4'd7;
    localparam logic [3:0] RUNNING     = 4'd8;
    localparam logic [3:0] HOPPING     = 4'd9;

    localparam logic [15:0] FCW_MIN  = 16'd14336;
    localparam logic [15:0] FCW_MAX  = 16'd16384;
    localparam logic [15:0] GAIN_MAX = 16'hff80;
    localparam logic [15:0] FINE_MID = 16'h8000;

    localparam int WAIT_BITS = $clog2((LOCK_TIMEOUT > READY_TIMEOUT ? LOCK_TIMEOUT : READY_TIMEOUT) + 1);

    // thirds increment within 0.25..0.75 and at least 0.05 from 1/2, and a thirds pattern of 64
    // cycles or longer, since a short one ties each stage to one residue
    function automatic logic usable(input logic [9:0] thirds);
        return ((thirds >= 10'd256 && thirds <= 10'd460) || (thirds >= 10'd564 && thirds <= 10'd768)) &&
               (thirds & 10'h01f) != 10'd0;
    endfunction

    logic [15:0] channel;
    logic        calibrated;
    logic [WAIT_BITS-1:0] waited;

    // companion words either side of the channel, searched one word a cycle
    logic [15:0] word_up;
    logic [15:0] word_down;
    logic [9:0]  thirds_up;
    logic [9:0]  thirds_down;
    logic        found_up;
    logic        found_down;
    logic        companion_search;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_up     <= '0;
            word_down   <= '0;
            thirds_up   <= '0;
            thirds_down <= '0;
            found_up    <= 1'b0;
            found_down  <= 1'b0;
        end else if (companion_search) begin
            word_up     <= channel;
            word_down   <= channel;
            thirds_up   <= 10'(channel * 16'd3);
            thirds_down <= 10'(channel * 16'd3);
            found_up    <= 1'b0;
            found_down  <= 1'b0;
        end else begin
            if (!found_up) begin
                if (usable(thirds_up) || word_up > FCW_MAX) found_up <= 1'b1;
                else begin
                    word_up   <= word_up + 16'd1;
                    thirds_up <= thirds_up + 10'd3;
                end
            end
            if (!found_down) begin
                if (usable(thirds_down) || word_down < FCW_MIN) found_down <= 1'b1;
                else begin
                    word_down   <= word_down - 16'd1;
                    thirds_down <= thirds_down - 10'd3;
                end
            end
        end
    end

    // band search over lowest..highest: every probe keeps its band in the interval, so a wrong
    // short count near a band centre cannot drop that band; the last two probes are long counts
    // of the two bands left, and the nearer centre wins
    logic [4:0]  lowest;
    logic [4:0]  highest;
    logic [4:0]  probe;
    logic        counting_long;
    logic        second;
    logic [4:0]  band_a;
    logic [4:0]  next_lowest;
    logic [4:0]  next_highest;
    logic [4:0]  next_probe;
    logic        next_long;

    // frequency counts from the retimed snapshot
    logic [5:0]         snap_before;
    logic [5:0]         increment;
    logic [12:0]        counted;
    logic [6:0]         count_left;
    logic [2:0]         band_wait;
    logic               fast;
    logic signed [23:0] count_offset;
    logic signed [23:0] offset_a;
    logic signed [23:0] offset_b;
    logic [23:0]        magnitude;
    logic [23:0]        magnitude_a;

    assign increment    = snap - snap_before;
    // positive when the ring runs fast against the channel
    assign count_offset = $signed({1'b0, counted, 10'd0}) -
                          $signed(24'(channel) * 24'(counting_long ? LONG_COUNT : SHORT_COUNT));
    assign fast         = count_offset > 0;
    assign magnitude    = count_offset < 0 ? 24'(-count_offset) : 24'(count_offset);
    assign magnitude_a  = offset_a < 0 ? 24'(-offset_a) : 24'(offset_a);

    always_comb begin
        next_lowest  = fast ? probe : lowest;
        next_highest = fast ? highest : probe;
        if (counting_long && highest - lowest == 5'd1) begin
            next_lowest  = lowest;
            next_highest = highest;
        end
        next_long = next_highest - next_lowest <= 5'd2;
        case (next_highest - next_lowest)
            5'd2:    next_probe = next_lowest + 5'd1;
            5'd1:    next_probe = next_lowest;
            default: next_probe = 5'((6'(next_lowest) + 6'(next_highest)) >> 1);
        endcase
        // after the first long count the far end of the pair is counted
        if (counting_long) next_probe = next_lowest == probe ? next_highest : next_lowest;
    end

    // the nearer companion where the fine word reaches it from the band's count with margin, else
    // the one on the side of the band centre, unless that side leaves the range
    logic [15:0]        nearer;
    logic [15:0]        closest;
    logic signed [23:0] position;
    logic signed [23:0] reach;

    assign position = offset_b >>> $clog2(LONG_COUNT);
    assign closest  = word_up - channel < channel - word_down ? word_up : word_down;
    assign reach    = $signed({8'd0, closest}) - $signed({8'd0, channel}) - position;

    always_comb begin
        if (usable(10'(channel * 16'd3))) nearer = channel;
        else if (word_up > FCW_MAX) nearer = word_down;
        else if (word_down < FCW_MIN) nearer = word_up;
        else if (reach <= 24'sd0 + COMPANION_REACH && reach >= 24'sd0 - COMPANION_REACH) nearer = closest;
        else nearer = offset_b > 0 ? word_up : word_down;
    end

    // the move from the companion to the channel after scaling
    logic [15:0] distance;

    assign distance = companion > channel ? companion - channel : channel - companion;

    logic signed [17:0] preloaded;

    assign preloaded = $signed({2'b00, fine_word}) + 18'(skew_kick);

    // acquisition: count error in half cycles with the detector's sign, then four gears
    logic signed [6:0]  count_signed;
    logic signed [7:0]  phase_error;
    logic [1:0]         gear;
    logic [7:0]         gear_left;
    logic signed [23:0] integral;
    logic signed [23:0] integral_next;
    logic signed [23:0] word_next;
    logic [4:0]         integral_shift;
    logic [4:0]         proportional_shift;
    logic [5:0]         rail_run;
    logic [4:0]         slip_run;
    logic               slipped;
    logic               at_rail;
    logic               rail_high;

    assign count_signed  = 7'(signed'(count_error));
    assign slipped       = slip_run == 5'(SLIP_CYCLES);
    assign phase_error   = 8'(count_signed) * 8'sd2 + (early ? 8'sd1 : -8'sd1);

    always_comb begin
        case (gear)
            2'd0:    begin proportional_shift = 5'd12; integral_shift = 5'd6; end
            2'd1:    begin proportional_shift = 5'd11; integral_shift = 5'd5; end
            2'd2:    begin proportional_shift = 5'd9;  integral_shift = 5'd3; end
            default: begin proportional_shift = 5'd8;  integral_shift = 5'd1; end
        endcase
        integral_next = integral + (24'(phase_error) <<< integral_shift);
        if (integral_next < 0) integral_next = '0;
        if (integral_next > 24'sd65535) integral_next = 24'sd65535;
        word_next = integral_next + (24'(phase_error) <<< proportional_shift);
        if (word_next < 0) word_next = '0;
        if (word_next > 24'sd65535) word_next = 24'sd65535;
    end

    // gain scaled by the companion word over the channel, by long division
    logic [32:0] dividend;
    logic [16:0] remainder;
    logic [16:0] remainder_shifted;
    logic [32:0] quotient;
    logic [5:0]  division_left;
    logic        dividing;

    assign remainder_shifted = {remainder[15:0], dividend[32]};

    // rail of the fine word while the loop runs on its own
    assign at_rail   = state == ACQUIRING ? (fine_word == 16'd0 || fine_word == 16'hffff) :
                                            (fine == 8'd0 || fine == 8'd255);
    assign rail_high = state == ACQUIRING ? fine_word == 16'hffff : fine == 8'd255;

    // the skew search injects only in the calibration states, and its 4-code steps wait for the gain
    assign skew_allowed = (state == GAIN_CAL || state == SKEW_CAL) && !fcw_write;
    assign skew_release = state == SKEW_CAL;
    assign follow       = state == RUNNING && calibrated && !cal_fail;

    // mode and dither writes: injection off for a few cycles, the amplitude applied meanwhile
    logic [2:0] pause_left;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pause_left  <= '0;
            dither_live <= 2'd0;
            inject      <= 1'b0;
        end else begin
            if (mode_write || dither_write) pause_left <= 3'(PAUSE);
            else if (pause_left != '0) pause_left <= pause_left - 1'b1;
            // a lower amplitude while calibrating, since only the signs of the tallies count
            if (!inject) dither_live <= (state == GAIN_CAL || state == SKEW_CAL) && dither > CAL_DITHER ?
                                        CAL_DITHER : dither;
            inject <= state == RUNNING && injection && !cal_fail && pause_left == '0 && !mode_write &&
                      !dither_write && !fcw_write && !(lock_lost && !frequency_ok) && !slipped &&
                      !(rail_run == 6'(RAIL_CYCLES - 1) && at_rail);
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state            <= SETTLING;
            channel          <= FCW_RESET;
            fcw_live         <= FCW_RESET;
            calibrated       <= 1'b0;
            cal_fail         <= 1'b0;
            companion        <= FCW_RESET;
            companion_search <= 1'b1;
            waited           <= '0;
            band             <= COARSE_RESET;
            lowest           <= 5'd0;
            highest          <= 5'd31;
            probe            <= 5'd15;
            band_a           <= 5'd0;
            offset_a         <= '0;
            offset_b         <= '0;
            second           <= 1'b0;
            counting_long    <= 1'b0;
            counted          <= '0;
            count_left       <= '0;
            band_wait        <= '0;
            snap_before      <= '0;
            restart          <= 1'b0;
            track            <= 1'b0;
            fine_load        <= 1'b1;
            fine_word        <= FINE_MID;
            integral         <= 24'(FINE_MID);
            gear             <= '0;
            gear_left        <= '0;
            rail_run         <= '0;
            slip_run         <= '0;
            count_lost       <= 1'b0;
            ready_timeout    <= 1'b0;
            dtc_cal_start    <= 1'b0;
            skew_start       <= 1'b0;
            cal_abort        <= 1'b0;
            lock_clear       <= 1'b0;
            gain_load        <= 1'b0;
            gain_value       <= '0;
            dividend         <= '0;
            remainder        <= '0;
            quotient         <= '0;
            division_left    <= '0;
            dividing         <= 1'b0;
        end else begin
            restart          <= 1'b0;
            ready_timeout    <= 1'b0;
            dtc_cal_start    <= 1'b0;
            skew_start       <= 1'b0;
            cal_abort        <= 1'b0;
            lock_clear       <= 1'b0;
            gain_load        <= 1'b0;
            companion_search <= 1'b0;
            snap_before      <= snap;
            waited           <= waited + 1'b1;

            case (state)
                // both regulators ready, or the time-out, which is flagged and lets the start go on
                SETTLING: begin
                    if (supplies_ready || waited == WAIT_BITS'(READY_TIMEOUT)) begin
                        ready_timeout <= !supplies_ready;
                        state         <= SEARCHING;
                        band          <= 5'd15;
                        lowest        <= 5'd0;
                        highest       <= 5'd31;
                        probe         <= 5'd15;
                        counting_long <= 1'b0;
                        band_wait     <= 3'(BAND_WAIT);
                        second        <= 1'b0;
                    end
                end

                // each probe: the band is launched, BAND_WAIT cycles pass, then the count
                SEARCHING: begin
                    if (band_wait != '0) begin
                        band_wait  <= band_wait - 1'b1;
                        counted    <= '0;
                        count_left <= counting_long ? 7'(LONG_COUNT) : 7'(SHORT_COUNT);
                    end else if (count_left != '0) begin
                        counted    <= counted + 13'(increment);
                        count_left <= count_left - 1'b1;
                    end else if (!second) begin
                        lowest        <= next_lowest;
                        highest       <= next_highest;
                        probe         <= next_probe;
                        band          <= next_probe;
                        counting_long <= next_long;
                        band_wait     <= 3'(BAND_WAIT);
                        if (counting_long) begin
                            band_a   <= probe;
                            offset_a <= count_offset;
                            second   <= 1'b1;
                        end
                    end else begin
                        if (magnitude_a <= magnitude) begin
                            band     <= band_a;
                            offset_b <= offset_a;
                        end else begin
                            offset_b <= count_offset;
                        end
                        state <= CHOOSING;
                    end
                end

                // companion toward the band centre, so that its fine word stays off the rails
                CHOOSING: begin
                    if (found_up && found_down) begin
                        companion <= nearer;
                        fcw_live  <= calibrated ? channel : nearer;
                        state     <= ACQUIRING;
                    end
                    fine_word <= FINE_MID;
                    integral  <= 24'(FINE_MID);
                    gear      <= '0;
                    gear_left <= 8'(QUIET);
                    rail_run  <= '0;
                    restart   <= found_up && found_down;
                end

                ACQUIRING: begin
                    if (aligned && !restart) begin
                        integral  <= integral_next;
                        fine_word <= 16'(word_next);
                        // the first gear ends after QUIET cycles with no count error, the others
                        // after a fixed dwell
                        if (gear == 2'd0) begin
                            gear_left <= count_signed == 7'sd0 ? gear_left - 1'b1 : 8'(QUIET);
                        end else begin
                            gear_left <= gear_left - 1'b1;
                        end
                        if (gear_left == 8'd1 && (gear != 2'd0 || count_signed == 7'sd0)) begin
                            gear <= gear + 1'b1;
                            case (gear)
                                2'd0:    gear_left <= 8'd64;
                                default: gear_left <= 8'd128;
                            endcase
                            if (gear == 2'd3) begin
                                // hand over: the integral alone, without its proportional kick
                                fine_word <= 16'(integral_next);
                                fine_load <= 1'b0;
                                track     <= 1'b1;
                                waited    <= '0;
                                state     <= LOCKING;
                            end
                        end
                    end
                end

                LOCKING: begin
                    if (slipped) begin
                        track     <= 1'b0;
                        fine_load <= 1'b1;
                        cal_abort <= 1'b1;
                        state     <= CHOOSING;
                    end else if (locked && waited >= WAIT_BITS'(4)) begin
                        // a lock from before a move of the word clears two cycles late
                        waited <= '0;
                        if (calibrated) state <= RUNNING;
                        else begin
                            // the coarse skew steps run beside the gain calibration
                            state         <= GAIN_CAL;
                            dtc_cal_start <= 1'b1;
                            skew_start    <= 1'b1;
                        end
                    end else if (waited == WAIT_BITS'(LOCK_TIMEOUT)) begin
                        cal_abort     <= 1'b1;
                        state         <= SEARCHING;
                        track         <= 1'b0;
                        fine_load     <= 1'b1;
                        fine_word     <= FINE_MID;
                        band          <= 5'd15;
                        lowest        <= 5'd0;
                        highest       <= 5'd31;
                        probe         <= 5'd15;
                        counting_long <= 1'b0;
                        band_wait     <= 3'(BAND_WAIT);
                        second        <= 1'b0;
                    end
                end

                GAIN_CAL: begin
                    if (dtc_cal_done && !dtc_cal_start) begin
                        if (!dtc_cal_converged) begin
                            cal_fail   <= 1'b1;
                            calibrated <= 1'b1;
                            cal_abort  <= 1'b1;
                            state      <= CHOOSING;
                            track      <= 1'b0;
                            fine_load  <= 1'b1;
                        end else begin
                            state <= SKEW_CAL;
                        end
                    end
                end

                // a stage whose null its check did not bracket, a railed trim or a time-out keeps
                // fallback mode
                SKEW_CAL: begin
                    if (skew_done && !skew_start) begin
                        cal_fail      <= skew_timed_out || skew_fail || trim_railed;
                        state         <= SCALING;
                        dividend      <= 33'(gain) * 33'(companion) + 33'(channel >> 1);
                        remainder     <= '0;
                        quotient      <= '0;
                        division_left <= 6'd33;
                        dividing      <= 1'b1;
                    end
                end

                // the move starts at once and the division finishes beside it; a companion that is
                // the channel waits for the scaled gain
                SCALING: begin
                    calibrated <= 1'b1;
                    if (companion != channel && distance <= 16'(LIVE_MOVE)) begin
                        // the tracking loop follows a step of a word by itself, so the word moves
                        // under it and only its lock is confirmed afresh
                        fcw_live   <= channel;
                        lock_clear <= 1'b1;
                        waited     <= '0;
                        state      <= LOCKING;
                    end else if (companion != channel) begin
                        // the companion's integral is kept: the last gear for a near channel,
                        // every gear for a far one
                        fcw_live  <= channel;
                        restart   <= 1'b1;
                        track     <= 1'b0;
                        fine_load <= 1'b1;
                        fine_word <= fine_live;
                        integral  <= 24'(fine_live);
                        rail_run  <= '0;
                        if (distance <= 16'(NEAR_MOVE)) begin
                            gear      <= 2'd3;
                            gear_left <= 8'd128;
                        end else begin
                            gear      <= 2'd0;
                            gear_left <= 8'(QUIET);
                        end
                        state <= ACQUIRING;
                    end else if (!dividing) begin
                        state <= RUNNING;
                    end
                end

                // a loss on phase balance alone is left to the integral, since the loop still holds
                // the count; a loss on frequency or a slipped count is acquired again
                RUNNING: begin
                    if ((lock_lost && !frequency_ok) || slipped) begin
                        track     <= 1'b0;
                        fine_load <= 1'b1;
                        cal_abort <= 1'b1;
                        state     <= CHOOSING;
                    end
                end

                // one band over, then a new acquisition from mid-range
                HOPPING: state <= CHOOSING;

                default: state <= SETTLING;
            endcase

            // a slipped count after lock was reported is a loss of lock, which the lock detector
            // does not flag, since the restart stops its tracking first
            count_lost <= slipped && (state == RUNNING || (state == LOCKING && locked));

            // the bang-bang loop has lost the count: acquire again
            slip_run <= (state == LOCKING || state == RUNNING) && count_signed != 7'sd0 && !slipped ?
                        slip_run + 1'b1 : '0;

            // a fine word held at a rail hops one band, injection off
            if (state == ACQUIRING || state == LOCKING || state == RUNNING) begin
                rail_run <= at_rail ? rail_run + 1'b1 : '0;
                if (at_rail && rail_run == 6'(RAIL_CYCLES - 1)) begin
                    rail_run  <= '0;
                    cal_abort <= 1'b1;
                    track     <= 1'b0;
                    fine_load <= 1'b1;
                    fine_word <= FINE_MID;
                    state     <= HOPPING;
                    if (rail_high && band != 5'd31) band <= band + 1'b1;
                    if (!rail_high && band != 5'd0) band <= band - 1'b1;
                end
            end

            // gain scaled by the companion word over the channel
            if (division_left != '0) begin
                division_left <= division_left - 1'b1;
                dividend      <= dividend << 1;
                if (remainder_shifted >= {1'b0, channel}) begin
                    remainder <= remainder_shifted - {1'b0, channel};
                    quotient  <= {quotient[31:0], 1'b1};
                end else begin
                    remainder <= remainder_shifted;
                    quotient  <= {quotient[31:0], 1'b0};
                end
            end else if (dividing) begin
                gain_value <= quotient > 33'(GAIN_MAX) ? GAIN_MAX : quotient[15:0];
                gain_load  <= 1'b1;
                dividing   <= 1'b0;
            end

            // each step of the skew search preloads the loop with the step's expected kick
            if (skew_kick_valid && (state == GAIN_CAL || state == SKEW_CAL)) begin
                if (preloaded < 0) fine_word <= '0;
                else if (preloaded > 18'sd65535) fine_word <= 16'hffff;
                else fine_word <= 16'(preloaded);
            end

            // a new channel: injection off, then a new band search
            if (fcw_write) begin
                cal_abort        <= 1'b1;
                channel          <= fcw;
                companion_search <= 1'b1;
                calibrated       <= 1'b0;
                cal_fail         <= 1'b0;
                track            <= 1'b0;
                fine_load        <= 1'b1;
                fine_word        <= FINE_MID;
                gain_value       <= gain_preset;
                gain_load        <= 1'b1;
                dividing         <= 1'b0;
                division_left    <= '0;
                // a word written while the supplies settle waits for them
                state            <= state == SETTLING ? SETTLING : SEARCHING;
                band             <= 5'd15;
                lowest           <= 5'd0;
                highest          <= 5'd31;
                probe            <= 5'd15;
                band_wait        <= 3'(BAND_WAIT);
                second           <= 1'b0;
                counting_long    <= 1'b0;
            end
        end
    end

endmodule
