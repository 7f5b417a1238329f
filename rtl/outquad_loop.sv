// Outquad loop control

module outquad_loop (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd_late,

    input  logic       restart,
    input  logic       freeze,
    input  logic       override_en,
    input  logic [4:0] override_coarse,
    input  logic [6:0] override_fine,
    input  logic       clear_loss,

    output logic [4:0] coarse,
    output logic [6:0] fine,
    output logic [6:0] step,
    output logic       lock,
    output logic       loss,
    output logic       end_stop,
    output logic       cal_failed,
    output logic       cal_skipped,
    output logic [2:0] state
);

    // States as read in STATUS
    localparam logic [2:0] SEARCH_SHORT = 3'd0;
    localparam logic [2:0] SEARCH_LONG  = 3'd1;
    localparam logic [2:0] ACQUIRE      = 3'd2;
    localparam logic [2:0] CALIBRATE    = 3'd3;
    localparam logic [2:0] TRACK        = 3'd4;
    localparam logic [2:0] OVERRIDE     = 3'd5;
    localparam logic [2:0] HALT         = 3'd6;
    localparam logic [2:0] UNUSED       = 3'd7;

    localparam logic [4:0] COARSE_MAX   = 5'd31;
    localparam logic [6:0] FINE_MAX     = 7'd127;
    localparam logic [6:0] DEFAULT_STEP = 7'd33;
    localparam logic [6:0] CARRY_HIGH   = 7'd111;
    localparam logic [6:0] CARRY_LOW    = 7'd16;
    localparam logic [6:0] CAL_SPLIT    = 7'd64;
    localparam logic signed [11:0] STEP_MIN = 12'sd12;
    localparam logic signed [11:0] STEP_MAX = 12'sd80;
    localparam logic signed [8:0]  NEAR_MARGIN = 9'sd8;
    localparam logic signed [8:0]  NEAR_SPAN   = 9'sd16;
    localparam logic signed [8:0]  NEAR_FLOOR  = 9'sd4;

    // Search votes
    logic [1:0] samples;
    logic [1:0] votes;

    // Tracking
    logic       fine_gear;
    logic       have_last;
    logic       last_late;
    logic       pending;
    logic [1:0] settle;
    logic [4:0] run;

    // Step calibration
    logic               measuring;
    logic [2:0]         measured_cycles;
    logic signed [10:0] balance;
    logic               cal_down;

    // Step of each boundary class for carries up and for carries down, which
    // classes have been measured at all and in each direction, and the mean
    // difference of the two directions
    logic [34:0] class_steps;
    logic [34:0] down_steps;
    logic [4:0]  class_known;
    logic [4:0]  up_measured;
    logic [4:0]  down_measured;
    logic signed [7:0] direction_offset;

    // Carry thresholds about the fine codes that calibration measured
    logic [6:0]  near_high;
    logic [6:0]  near_low;

    // Fine code summed over windows of eight tracking cycles
    logic [9:0]  window_sum;
    logic [2:0]  window_count;
    logic [9:0]  window_last;
    logic        window_settled;
    logic        window_valid;
    logic        learning;
    logic        learn_up;
    logic [2:0]  learn_class;
    logic [9:0]  learn_reference;

    // Lock qualification
    logic [6:0] anchor;
    logic [5:0] window;
    logic [3:0] reversals;

    // Decode the decision
    logic tracking, calibrated, advance;
    logic reversal, like;
    logic push_out, coarse_at_end;
    logic drift_up, drift_down, drift_carry, clamp_carry, carry;
    logic verified_carry, relock_carry;
    logic hit_end;
    logic cal_finish, cal_move, cal_skip;
    logic begin_search, search_done, search_vote, majority, search_end;
    logic track_step, track_restart;
    logic [4:0] carry_coarse;
    logic [6:0] carry_fine, fine_up, fine_down, fine_tracked;
    logic [2:0] carry_class, cal_class;
    logic [6:0] carry_step;
    logic [4:0] run_next;
    logic lock_lost, end_lost;
    logic signed [7:0] band_offset;
    logic in_band, settled;
    logic signed [10:0] balance_next, measured;
    logic signed [11:0] rounded;
    logic step_accepted;
    logic [9:0] window_total;
    logic window_end;
    logic signed [11:0] learn_measured, learn_rounded;
    logic learn_done;
    logic near_ready, centre_up, centre_down;
    logic signed [8:0] cal_low, cal_high, cal_step;
    logic [6:0] outer_low, up_near, down_near, up_step, down_step;
    logic [2:0] up_class, down_class;
    logic       up_held, down_held;
    logic [6:0] learn_other;
    logic       learn_other_measured;

    assign tracking   = (state == ACQUIRE) || (state == CALIBRATE) || (state == TRACK);
    assign calibrated = (state == TRACK);

    // Give override priority, then restart; freeze holds everything else.
    // The unused state code also restarts, so an upset never parks the loop
    assign begin_search = !override_en && (restart || state == OVERRIDE || state == UNUSED);
    assign advance      = !override_en && !begin_search && !freeze;

    assign reversal = have_last && (pd_late != last_late);
    assign like     = have_last && (pd_late == last_late);

    // Fine saturated with the decision still pushing outward
    assign push_out      = pd_late ? (fine == 7'd0) : (fine == FINE_MAX);
    assign coarse_at_end = pd_late ? (coarse == 5'd0) : (coarse == COARSE_MAX);
    assign hit_end       = tracking && push_out && coarse_at_end;

    // Carry on drift once calibration has ended. A settled loop carries at the
    // near thresholds, so that its carries span the fine codes where the steps
    // were measured; the outer ones catch every other case
    assign near_ready  = settled && !learning;
    assign drift_up    = calibrated && (coarse != COARSE_MAX)
                         && (((fine > CARRY_HIGH) && !up_held) || (near_ready && fine > up_near));
    assign outer_low   = (near_low < CARRY_LOW) ? near_low : CARRY_LOW;
    assign drift_down  = calibrated && (coarse != 5'd0)
                         && (((fine < outer_low) && !down_held) || (near_ready && fine < down_near));
    assign drift_carry = advance && (drift_up || drift_down);

    // Carry by the default step at a clamp before calibration has ended, so
    // that start-up never sits at fine 0 or 127 with no lock and no flag
    assign clamp_carry = tracking && !calibrated && push_out && !coarse_at_end;

    assign carry = drift_carry || (advance && clamp_carry);

    // A power-of-two line's step from coarse c to c + 1 depends only on the
    // trailing ones of c, which name the segments that switch, so each of the
    // five classes keeps its own step
    function automatic logic [2:0] boundary_class(input logic [4:0] lower);
        casez (lower)
            5'b????0: boundary_class = 3'd0;
            5'b???01: boundary_class = 3'd1;
            5'b??011: boundary_class = 3'd2;
            5'b?0111: boundary_class = 3'd3;
            default:  boundary_class = 3'd4;
        endcase
    endfunction

    assign up_class    = boundary_class(coarse);
    assign down_class  = boundary_class(coarse - 5'd1);
    // A direction of a class not yet measured takes the class's measured
    // direction, moved by the latest difference of the two directions that
    // any class has shown, since that difference comes from the fine stage
    // and not from the class
    function automatic logic [6:0] moved(input logic [6:0] other, input logic signed [7:0] offset);
        logic signed [11:0] value;
        value = $signed({5'd0, other}) + $signed({{4{offset[7]}}, offset});
        if (value < STEP_MIN) value = STEP_MIN;
        if (value > STEP_MAX) value = STEP_MAX;
        return value[6:0];
    endfunction

    assign up_step   = (down_measured[up_class] && !up_measured[up_class])
                       ? moved(down_steps[7 * up_class +: 7], -direction_offset)
                       : class_steps[7 * up_class +: 7];
    assign down_step = (up_measured[down_class] && !down_measured[down_class])
                       ? moved(class_steps[7 * down_class +: 7], direction_offset)
                       : down_steps[7 * down_class +: 7];
    assign carry_class = drift_up ? up_class : down_class;
    assign carry_step  = drift_up ? up_step : down_step;

    // Keep a near carry's landing inside the fine range for a class whose
    // step is larger than the calibrated one
    assign up_near   = ({1'b0, near_high} > {1'b0, up_step} + 8'd8) ? near_high : up_step + 7'd8;
    assign down_near = ({1'b0, near_low} + {1'b0, down_step} < 8'd119) ? near_low : 7'd119 - down_step;

    // Hold the outer carry back across a class still being learned, unless
    // fine has reached its end, so that a carry that landed far off settles
    // and is measured before it can be undone with the same step
    assign up_held   = learning && (learn_class == up_class) && !(fine == FINE_MAX && !pd_late);
    assign down_held = learning && (learn_class == down_class) && !(fine == 7'd0 && pd_late);

    // Carry from the middle of a settled dither rather than from its outer code
    assign centre_up   = settled && pd_late;
    assign centre_down = settled && !pd_late;

    // A carry across a measured class lands within a few LSB, so tracking and
    // lock carry on across it. Any other carry can land far off at a corner,
    // so it drops lock and restarts tracking in the 4 LSB gear
    assign verified_carry = drift_carry && class_known[carry_class];
    assign relock_carry   = carry && !verified_carry;

    always_comb begin
        if (drift_up) begin
            carry_coarse = coarse + 5'd1;
            carry_fine   = fine - carry_step - {6'd0, centre_up};
        end else if (drift_down) begin
            carry_coarse = coarse - 5'd1;
            carry_fine   = fine + carry_step + {6'd0, centre_down};
        end else if (pd_late) begin
            carry_coarse = coarse - 5'd1;
            carry_fine   = fine + DEFAULT_STEP;
        end else begin
            carry_coarse = coarse + 5'd1;
            carry_fine   = fine - DEFAULT_STEP;
        end
    end

    // Close a calibration measurement after eight samples
    assign cal_finish = advance && !carry && tracking && !calibrated && measuring
                        && (measured_cycles == 3'd7);
    assign cal_skip   = cal_finish && (state == ACQUIRE)
                        && ((fine <= CAL_SPLIT) ? (coarse == 5'd0) : (coarse == COARSE_MAX));
    assign cal_move   = cal_finish && (state == ACQUIRE) && !cal_skip;
    assign cal_class  = cal_down ? boundary_class(coarse) : boundary_class(coarse - 5'd1);

    assign balance_next  = (state == ACQUIRE) ? balance + $signed({4'd0, fine})
                                              : balance - $signed({4'd0, fine});
    assign measured      = cal_down ? -balance_next : balance_next;
    assign rounded       = ($signed({measured[10], measured}) + 12'sd4) >>> 3;
    assign step_accepted = (rounded >= STEP_MIN) && (rounded <= STEP_MAX);

    // Place the near thresholds 8 codes outside the two lock codes of calibration,
    // at least 16 codes of hysteresis apart
    assign cal_step = rounded[8:0];
    always_comb begin
        cal_low  = $signed({2'd0, fine}) - cal_step - NEAR_MARGIN;
        if (cal_low < NEAR_FLOOR) cal_low = NEAR_FLOOR;
        cal_high = $signed({2'd0, fine}) + NEAR_MARGIN;
        if (cal_high < cal_low + cal_step + NEAR_SPAN) cal_high = cal_low + cal_step + NEAR_SPAN;
        if (cal_high > $signed({2'd0, CARRY_HIGH})) begin
            cal_high = $signed({2'd0, CARRY_HIGH});
            cal_low  = cal_high - cal_step - NEAR_SPAN;
        end
    end

    // Search by majority of three decisions
    assign search_vote = advance && (state == SEARCH_SHORT || state == SEARCH_LONG);
    assign majority    = votes[1] || (votes[0] && pd_late);
    assign search_done = search_vote && (samples == 2'd2) && (state == SEARCH_LONG) && majority;
    assign search_end  = search_vote && (samples == 2'd2) && !search_done
                         && (coarse == COARSE_MAX);

    // Step fine by the tracking gear
    assign fine_up   = (fine > FINE_MAX - 7'd4) ? FINE_MAX : fine + 7'd4;
    assign fine_down = (fine < 7'd4) ? 7'd0 : fine - 7'd4;

    always_comb begin
        fine_tracked = fine;
        if (!fine_gear) begin
            if (!reversal) fine_tracked = pd_late ? fine_down : fine_up;
        end else if (like && pending && !push_out) begin
            fine_tracked = pd_late ? fine - 7'd1 : fine + 7'd1;
        end
    end

    assign track_step    = advance && tracking && !carry && !cal_finish;
    assign track_restart = begin_search || override_en || search_done || relock_carry || cal_move
                           || end_lost || lock_lost;

    // Count like decisions for loss of lock
    always_comb begin
        if (!have_last || reversal) run_next = 5'd1;
        else if (run == 5'd16)      run_next = run;
        else                        run_next = run + 5'd1;
    end

    assign lock_lost = track_step && lock && (run_next == 5'd16);
    assign end_lost  = track_step && hit_end;

    assign band_offset = $signed({1'b0, fine}) - $signed({1'b0, anchor});
    assign in_band     = (band_offset >= -8'sd4) && (band_offset <= 8'sd4);

    // Tracking has settled into its dither three reversals after a coarse move
    assign settled = fine_gear && (settle == 2'd3);

    // Learn a carry's real step from the mean fine code in the last window
    // before it and the first settled window after it
    assign window_total   = window_sum + {3'd0, fine};
    assign window_end     = track_step && calibrated && (window_count == 3'd7);
    assign learn_measured = learn_up ? $signed({2'd0, learn_reference}) - $signed({2'd0, window_total})
                                     : $signed({2'd0, window_total}) - $signed({2'd0, learn_reference});
    assign learn_rounded  = (learn_measured + 12'sd4) >>> 3;
    assign learn_done     = window_end && learning && settled && window_settled
                            && (learn_rounded >= STEP_MIN) && (learn_rounded <= STEP_MAX);

    // The other direction of the class being learned, for the difference of the two
    assign learn_other          = learn_up ? down_steps[7 * learn_class +: 7] : class_steps[7 * learn_class +: 7];
    assign learn_other_measured = learn_up ? down_measured[learn_class] : up_measured[learn_class];

    // State, codes and flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= SEARCH_SHORT;
            coarse        <= 5'd0;
            fine          <= 7'd0;
            step          <= DEFAULT_STEP;
            class_steps   <= {5{DEFAULT_STEP}};
            down_steps    <= {5{DEFAULT_STEP}};
            class_known   <= 5'd0;
            up_measured   <= 5'd0;
            down_measured <= 5'd0;
            direction_offset <= 8'sd0;
            near_high     <= CARRY_HIGH;
            near_low      <= CARRY_LOW;
            end_stop      <= 1'b0;
            cal_failed    <= 1'b0;
            cal_skipped   <= 1'b0;
            cal_down      <= 1'b0;
            samples       <= 2'd0;
            votes         <= 2'd0;
        end else if (override_en) begin
            state  <= OVERRIDE;
            coarse <= override_coarse;
            fine   <= override_fine;
        end else if (begin_search) begin
            // Start every search from minimum delay, since a stale or torn coarse
            // code could otherwise lock the line at two periods
            state         <= SEARCH_SHORT;
            coarse        <= 5'd0;
            fine          <= 7'd0;
            step          <= DEFAULT_STEP;
            class_steps   <= {5{DEFAULT_STEP}};
            down_steps    <= {5{DEFAULT_STEP}};
            class_known   <= 5'd0;
            up_measured   <= 5'd0;
            down_measured <= 5'd0;
            direction_offset <= 8'sd0;
            near_high     <= CARRY_HIGH;
            near_low      <= CARRY_LOW;
            end_stop      <= 1'b0;
            cal_failed    <= 1'b0;
            cal_skipped   <= 1'b0;
            samples       <= 2'd0;
            votes         <= 2'd0;
        end else if (search_vote) begin
            if (samples != 2'd2) begin
                samples <= samples + 2'd1;
                votes   <= votes + {1'b0, pd_late};
            end else begin
                samples <= 2'd0;
                votes   <= 2'd0;
                if (search_done) begin
                    state  <= ACQUIRE;
                    coarse <= coarse - 5'd1;
                    fine   <= 7'd0;
                end else if (search_end) begin
                    state    <= HALT;
                    end_stop <= 1'b1;
                end else begin
                    coarse <= coarse + 5'd1;
                    if (!majority) state <= SEARCH_LONG;
                end
            end
        end else if (carry) begin
            coarse <= carry_coarse;
            fine   <= carry_fine;

            // A clamp carry spoils the step measurement, so keep the default
            if (state == CALIBRATE) begin
                state      <= TRACK;
                cal_failed <= 1'b1;
            end
        end else if (cal_finish) begin
            if (cal_skip) begin
                state       <= TRACK;
                cal_skipped <= 1'b1;
            end else if (cal_move) begin
                state    <= CALIBRATE;
                cal_down <= (fine <= CAL_SPLIT);
                if (fine <= CAL_SPLIT) begin
                    coarse <= coarse - 5'd1;
                    fine   <= fine + DEFAULT_STEP;
                end else begin
                    coarse <= coarse + 5'd1;
                    fine   <= fine - DEFAULT_STEP;
                end
            end else begin
                state <= TRACK;
                if (step_accepted) begin
                    step          <= rounded[6:0];
                    class_steps   <= {5{rounded[6:0]}};
                    down_steps    <= {5{rounded[6:0]}};
                    class_known   <= 5'd1 << cal_class;
                    near_high     <= cal_high[6:0];
                    near_low      <= cal_low[6:0];
                end else begin
                    cal_failed <= 1'b1;
                end
            end
        end else if (track_step) begin
            fine <= fine_tracked;
            if (hit_end) end_stop <= 1'b1;
            if (learn_done) begin
                class_known[learn_class] <= 1'b1;
                if (learn_up) begin
                    class_steps[7 * learn_class +: 7] <= learn_rounded[6:0];
                    up_measured[learn_class]           <= 1'b1;
                end else begin
                    down_steps[7 * learn_class +: 7]  <= learn_rounded[6:0];
                    down_measured[learn_class]         <= 1'b1;
                end
                if (learn_other_measured)
                    direction_offset <= learn_up ? $signed({1'b0, learn_other}) - $signed(learn_rounded[7:0])
                                                 : $signed(learn_rounded[7:0]) - $signed({1'b0, learn_other});
            end
        end
    end

    // Keep the gear and the decision history. A verified carry leaves both
    // alone. Every other coarse move and every loss of lock restarts the
    // like-decision count and returns to 4 LSB a decision, and freeze holds the count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fine_gear <= 1'b0;
            have_last <= 1'b0;
            last_late <= 1'b0;
            pending   <= 1'b0;
            settle    <= 2'd0;
            run       <= 5'd0;
        end else if (track_restart) begin
            fine_gear <= 1'b0;
            have_last <= 1'b0;
            last_late <= 1'b0;
            pending   <= 1'b0;
            settle    <= 2'd0;
            run       <= 5'd0;
        end else if (drift_carry) begin
            settle <= 2'd0;
        end else if (track_step) begin
            have_last <= 1'b1;
            last_late <= pd_late;
            run       <= run_next;
            if (reversal && settle != 2'd3) settle <= settle + 2'd1;

            if (!fine_gear) begin
                if (reversal) begin
                    fine_gear <= 1'b1;
                    pending   <= 1'b1;
                end
            end else if (like && pending) begin
                pending <= 1'b0;
            end else begin
                pending <= 1'b1;
            end
        end
    end

    // Average fine over eight cycles from the third reversal after a coarse move
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            measuring       <= 1'b0;
            measured_cycles <= 3'd0;
            balance         <= 11'sd0;
        end else if (track_restart && !cal_move) begin
            measuring       <= 1'b0;
            measured_cycles <= 3'd0;
            balance         <= 11'sd0;
        end else if (cal_finish) begin
            measuring       <= 1'b0;
            measured_cycles <= 3'd0;
            balance         <= balance_next;
        end else if (track_step && !calibrated) begin
            if (measuring) begin
                measured_cycles <= measured_cycles + 3'd1;
                balance         <= balance_next;
            end else if (reversal && settle == 2'd2) begin
                measuring <= 1'b1;
            end
        end
    end

    // Sum fine over windows and learn from each drift carry. A carry is learned
    // only if the loop had settled before it, so the last window is clean
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_sum      <= 10'd0;
            window_count    <= 3'd0;
            window_last     <= 10'd0;
            window_settled  <= 1'b0;
            window_valid    <= 1'b0;
            learning        <= 1'b0;
            learn_up        <= 1'b0;
            learn_class     <= 3'd0;
            learn_reference <= 10'd0;
        end else if (drift_carry) begin
            window_sum      <= 10'd0;
            window_count    <= 3'd0;
            window_valid    <= 1'b0;
            learning        <= window_valid && settled;
            learn_up        <= drift_up;
            learn_class     <= carry_class;
            learn_reference <= window_last;
        end else if (track_restart) begin
            window_sum   <= 10'd0;
            window_count <= 3'd0;
            window_valid <= 1'b0;
            learning     <= 1'b0;
        end else if (track_step && calibrated) begin
            window_count <= window_count + 3'd1;
            if (window_count == 3'd0) window_settled <= settled;
            if (window_end) begin
                window_sum   <= 10'd0;
                window_last  <= window_total;
                window_valid <= settled && window_settled;
                if (settled && window_settled) learning <= 1'b0;
            end else begin
                window_sum <= window_total;
            end
        end
    end

    // Qualify lock and watch for its loss
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock      <= 1'b0;
            loss      <= 1'b0;
            anchor    <= 7'd0;
            window    <= 6'd0;
            reversals <= 4'd0;
        end else begin
            if (clear_loss) loss <= 1'b0;

            if (override_en || begin_search) begin
                lock      <= 1'b0;
                window    <= 6'd0;
                reversals <= 4'd0;
            end else if (search_end || end_lost || lock_lost) begin
                lock      <= 1'b0;
                loss      <= 1'b1;
                window    <= 6'd0;
                reversals <= 4'd0;
            end else if (relock_carry) begin
                // Qualify afresh after a carry whose landing is not known
                lock      <= 1'b0;
                anchor    <= carry_fine;
                window    <= 6'd0;
                reversals <= 4'd0;
            end else if (advance && tracking) begin
                if (!in_band) begin
                    anchor    <= fine;
                    window    <= 6'd0;
                    reversals <= 4'd0;
                end else begin
                    if (window != 6'd32) window <= window + 6'd1;
                    if (track_step && reversal && reversals != 4'd8) reversals <= reversals + 4'd1;
                    if (window == 6'd32 && reversals == 4'd8) lock <= 1'b1;
                end
            end
        end
    end

endmodule
