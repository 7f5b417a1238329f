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

    localparam logic [4:0] COARSE_MAX   = 5'd31;
    localparam logic [6:0] FINE_MAX     = 7'd127;
    localparam logic [6:0] DEFAULT_STEP = 7'd48;
    localparam logic [6:0] CARRY_HIGH   = 7'd111;
    localparam logic [6:0] CARRY_LOW    = 7'd16;
    localparam logic [6:0] CAL_SPLIT    = 7'd64;
    localparam logic signed [10:0] STEP_MIN = 11'sd24;
    localparam logic signed [10:0] STEP_MAX = 11'sd80;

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

    // Lock qualification
    logic [6:0] anchor;
    logic [5:0] window;
    logic [3:0] reversals;

    // Decode the decision
    logic tracking, calibrated, advance;
    logic reversal, like;
    logic push_out, coarse_at_end;
    logic drift_up, drift_down, clamp_carry, carry;
    logic hit_end;
    logic cal_finish, cal_move, cal_skip;
    logic begin_search, search_done, search_vote, majority, search_end;
    logic track_step, track_restart;
    logic [4:0] carry_coarse;
    logic [6:0] carry_fine, fine_up, fine_down, fine_tracked;
    logic [4:0] run_next;
    logic lock_lost;
    logic signed [7:0] band_offset;
    logic in_band;
    logic signed [10:0] balance_next, measured, rounded;
    logic step_accepted;

    assign tracking   = (state == ACQUIRE) || (state == CALIBRATE) || (state == TRACK);
    assign calibrated = (state == TRACK);

    // Give override priority, then restart; freeze holds everything else
    assign begin_search = !override_en && (restart || state == OVERRIDE);
    assign advance      = !override_en && !begin_search && !freeze;

    assign reversal = have_last && (pd_late != last_late);
    assign like     = have_last && (pd_late == last_late);

    // Fine saturated with the decision still pushing outward
    assign push_out      = pd_late ? (fine == 7'd0) : (fine == FINE_MAX);
    assign coarse_at_end = pd_late ? (coarse == 5'd0) : (coarse == COARSE_MAX);
    assign hit_end       = tracking && push_out && coarse_at_end;

    // Carry by the calibrated step once calibration has ended
    assign drift_up   = calibrated && (fine > CARRY_HIGH) && (coarse != COARSE_MAX);
    assign drift_down = calibrated && (fine < CARRY_LOW) && (coarse != 5'd0);

    // Carry by the default step at a clamp before calibration has ended, so
    // that start-up never sits at fine 0 or 127 with no lock and no flag
    assign clamp_carry = tracking && !calibrated && push_out && !coarse_at_end;

    assign carry = advance && (drift_up || drift_down || clamp_carry);

    always_comb begin
        if (drift_up) begin
            carry_coarse = coarse + 5'd1;
            carry_fine   = fine - step;
        end else if (drift_down) begin
            carry_coarse = coarse - 5'd1;
            carry_fine   = fine + step;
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

    assign balance_next = (state == ACQUIRE) ? balance + $signed({4'd0, fine})
                                             : balance - $signed({4'd0, fine});
    assign measured     = cal_down ? -balance_next : balance_next;
    assign rounded       = (measured + 11'sd4) >>> 3;
    assign step_accepted = (rounded >= STEP_MIN) && (rounded <= STEP_MAX);

    // Search by majority of three decisions
    assign search_vote = advance && (state == SEARCH_SHORT || state == SEARCH_LONG);
    assign majority    = votes[1] || (votes[0] && pd_late);
    assign search_done = search_vote && (samples == 2'd2) && (state == SEARCH_LONG) && majority;
    assign search_end  = search_vote && (samples == 2'd2) && !search_done
                         && (coarse == COARSE_MAX - 5'd1);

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
    assign track_restart = begin_search || override_en || search_done || carry || cal_move;

    // Count like decisions for loss of lock
    always_comb begin
        if (!have_last || reversal) run_next = 5'd1;
        else if (run == 5'd16)      run_next = run;
        else                        run_next = run + 5'd1;
    end

    assign lock_lost = track_step && lock && (run_next == 5'd16);

    assign band_offset = $signed({1'b0, fine}) - $signed({1'b0, anchor});
    assign in_band     = (band_offset >= -8'sd4) && (band_offset <= 8'sd4);

    // State, codes and flags
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= SEARCH_SHORT;
            coarse      <= 5'd0;
            fine        <= 7'd0;
            step        <= DEFAULT_STEP;
            end_stop    <= 1'b0;
            cal_failed  <= 1'b0;
            cal_skipped <= 1'b0;
            cal_down    <= 1'b0;
            samples     <= 2'd0;
            votes       <= 2'd0;
        end else if (override_en) begin
            state  <= OVERRIDE;
            coarse <= override_coarse;
            fine   <= override_fine;
        end else if (begin_search) begin
            // Start every search from minimum delay, since a stale or torn coarse
            // code could otherwise lock the line at two periods
            state       <= SEARCH_SHORT;
            coarse      <= 5'd0;
            fine        <= 7'd0;
            step        <= DEFAULT_STEP;
            end_stop    <= 1'b0;
            cal_failed  <= 1'b0;
            cal_skipped <= 1'b0;
            samples     <= 2'd0;
            votes       <= 2'd0;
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
                end else begin
                    coarse <= coarse + 5'd1;
                    if (!majority) state <= SEARCH_LONG;
                    if (search_end) begin
                        state    <= HALT;
                        end_stop <= 1'b1;
                    end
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
                if (step_accepted) step <= rounded[6:0];
                else               cal_failed <= 1'b1;
            end
        end else if (track_step) begin
            fine <= fine_tracked;
            if (hit_end) end_stop <= 1'b1;
        end
    end

    // Keep the gear and the decision history. Every coarse move restarts the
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
            end else if (search_end || (track_step && hit_end) || lock_lost) begin
                lock      <= 1'b0;
                loss      <= 1'b1;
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
