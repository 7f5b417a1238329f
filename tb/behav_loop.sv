// Closed-loop bench on a behavioural line

`timescale 1ps / 1fs

module behav_loop;

    // Line LSB: 0.93 ps on the line, 0.2325 ps a cell
    localparam real LSB_PS     = 0.2325;
    localparam real RESIDUE_PS = 0.15;
    localparam real PHASE_PS   = 3.0;

    // Corners: zero-code cell delay and unit step, 19.5 to 44.5 LSB. The wide
    // line has a residue that spreads its steps from 19 LSB (15 to 16) to 45 LSB
    localparam real FF_D0_PS     = 50.0;
    localparam real FF_UNIT_PS   = 19.5 * LSB_PS;
    localparam real TT_D0_PS     = 59.0;
    localparam real TT_UNIT_PS   = 33.0 * LSB_PS;
    localparam real SS_D0_PS     = 76.0;
    localparam real SS_UNIT_PS   = 44.5 * LSB_PS;
    localparam real WIDE_D0_PS   = 50.0;
    localparam real WIDE_UNIT_PS = 38.5 * LSB_PS;
    localparam real WIDE_RESIDUE = 6.5 * LSB_PS;

    // Wrapper presets on the tt line. At 2.5 GHz the first late fine code is 44
    // at coarse 4; at 2.0 GHz it is 51 at coarse 7 and 118 at coarse 5
    localparam int BELOW_COARSE = 4;
    localparam int BELOW_FINE   = 44 - 8;
    localparam int ABOVE_COARSE = 7;
    localparam int ABOVE_FINE   = 50 + 8;
    localparam int CARRY_COARSE = 5;
    localparam int CARRY_FINE   = 118 - 14;
    localparam int LOW_COARSE   = 8;
    localparam int LOW_FINE     = 0;
    localparam int WRAPPER_STEP = 34;

    localparam logic [2:0] ADDR_STATUS          = 3'd0;
    localparam logic [2:0] ADDR_COARSE          = 3'd1;
    localparam logic [2:0] ADDR_FINE            = 3'd2;
    localparam logic [2:0] ADDR_STEP            = 3'd3;
    localparam logic [2:0] ADDR_CONTROL         = 3'd4;
    localparam logic [2:0] ADDR_OVERRIDE_COARSE = 3'd5;
    localparam logic [2:0] ADDR_OVERRIDE_FINE   = 3'd6;

    localparam logic [2:0] STATE_SEARCH_SHORT = 3'd0;
    localparam logic [2:0] STATE_TRACK        = 3'd4;
    localparam logic [2:0] STATE_OVERRIDE     = 3'd5;
    localparam logic [2:0] STATE_HALT         = 3'd6;

    localparam int    DEFAULT_STEP = 33;
    localparam real   LOCK_TIME_PS = 1.5e6;

    localparam int CAL_OK      = 0;
    localparam int CAL_FAILED  = 1;
    localparam int CAL_SKIPPED = 2;

    // Behavioural line
    real period_ps   = 500.0;
    real d0_ps       = TT_D0_PS;
    real unit_ps     = TT_UNIT_PS;
    real residue_ps  = RESIDUE_PS;
    real scale       = 1.0;

    integer passed = 0;
    integer failed = 0;

    // Product instance, started from reset
    logic       clk_logic = 1'b0;
    logic       rst_n     = 1'b0;
    logic       pd_late   = 1'b0;
    logic       run_clock = 1'b0;
    logic       pclk      = 1'b0;
    logic       presetn   = 1'b0;
    logic       psel      = 1'b0;
    logic       penable   = 1'b0;
    logic       pwrite    = 1'b0;
    logic [2:0] paddr     = 3'd0;
    logic [7:0] pwdata    = 8'd0;
    wire  [7:0] prdata;
    wire        pready;
    wire  [4:0] coarse;
    wire  [6:0] fine;
    wire        lock;

    outquad_logic dut (
        .clk_logic (clk_logic),
        .rst_n     (rst_n),
        .pd_late   (pd_late),
        .coarse    (coarse),
        .fine      (fine),
        .lock      (lock),
        .pclk      (pclk),
        .presetn   (presetn),
        .psel      (psel),
        .penable   (penable),
        .pwrite    (pwrite),
        .paddr     (paddr),
        .pwdata    (pwdata),
        .prdata    (prdata),
        .pready    (pready)
    );

    // Preset wrapper instances, each with its own clock held low until its case
    logic [3:0] wrapper_clk  = 4'b0000;
    logic [3:0] wrapper_late = 4'b0000;
    wire  [4:0] wrapper_coarse [4];
    wire  [6:0] wrapper_fine   [4];
    wire  [3:0] wrapper_lock;

    loop_wrapper #(.PRESET_COARSE(BELOW_COARSE), .PRESET_FINE(BELOW_FINE), .PRESET_STEP(WRAPPER_STEP)) u_below (
        .clk_logic (wrapper_clk[0]),
        .pd_late   (wrapper_late[0]),
        .coarse    (wrapper_coarse[0]),
        .fine      (wrapper_fine[0]),
        .lock      (wrapper_lock[0])
    );

    loop_wrapper #(.PRESET_COARSE(ABOVE_COARSE), .PRESET_FINE(ABOVE_FINE), .PRESET_STEP(WRAPPER_STEP)) u_above (
        .clk_logic (wrapper_clk[1]),
        .pd_late   (wrapper_late[1]),
        .coarse    (wrapper_coarse[1]),
        .fine      (wrapper_fine[1]),
        .lock      (wrapper_lock[1])
    );

    loop_wrapper #(.PRESET_COARSE(CARRY_COARSE), .PRESET_FINE(CARRY_FINE), .PRESET_STEP(WRAPPER_STEP)) u_carry (
        .clk_logic (wrapper_clk[2]),
        .pd_late   (wrapper_late[2]),
        .coarse    (wrapper_coarse[2]),
        .fine      (wrapper_fine[2]),
        .lock      (wrapper_lock[2])
    );

    loop_wrapper #(.PRESET_COARSE(LOW_COARSE), .PRESET_FINE(LOW_FINE), .PRESET_STEP(WRAPPER_STEP)) u_low (
        .clk_logic (wrapper_clk[3]),
        .pd_late   (wrapper_late[3]),
        .coarse    (wrapper_coarse[3]),
        .fine      (wrapper_fine[3]),
        .lock      (wrapper_lock[3])
    );

    // Power-of-two line: every selected segment adds its residue to 2^k units
    function automatic integer ones(input logic [4:0] c);
        return c[0] + c[1] + c[2] + c[3] + c[4];
    endfunction

    function automatic real line_delay(input logic [4:0] c, input logic [6:0] f);
        return 4.0 * scale * (d0_ps + unit_ps * c + residue_ps * ones(c) + LSB_PS * f);
    endfunction

    function automatic real line_error(input logic [4:0] c, input logic [6:0] f);
        return line_delay(c, f) - period_ps;
    endfunction

    // Boundary class: trailing ones of the lower coarse code
    function automatic integer boundary_class(input integer b);
        integer n;
        n = 0;
        while (n < 4 && b[n]) n++;
        return n;
    endfunction

    // Step from coarse b to b + 1 in fine LSB
    function automatic real boundary_step(input integer b);
        return (unit_ps + residue_ps * (ones(5'(b + 1)) - ones(5'(b)))) / LSB_PS;
    endfunction

    // The detector reads late when tap 4 rises while tap 0 is high
    function automatic logic detector(input real delay);
        real turns;
        turns = delay / period_ps;
        return (turns - $floor(turns)) < 0.5;
    endfunction

    // Clocks
    always #5000 pclk = ~pclk;

    always begin
        if (run_clock) begin
            #(4.0 * period_ps) clk_logic = ~clk_logic;
        end else begin
            @(posedge run_clock);
        end
    end

    // Decide on the code issued at the last rising edge, for the next one
    always @(negedge clk_logic) pd_late <= detector(line_delay(coarse, fine));

    genvar g;
    generate
        for (g = 0; g < 4; g++) begin : g_line
            always @(negedge wrapper_clk[g])
                wrapper_late[g] <= detector(line_delay(wrapper_coarse[g], wrapper_fine[g]));
        end
    endgenerate

    // Classes whose step the logic should know: the calibrated one, then every
    // class crossed from lock
    logic [4:0] expected_known = 5'd0;

    // Watch the line on every edge while lock is asserted
    logic   watching = 1'b0;
    real    worst_locked_ps = 0.0;
    integer locked_cycles = 0;

    always @(posedge clk_logic) begin
        #1;
        if (watching && lock === 1'b1) begin
            locked_cycles++;
            if (line_error(coarse, fine) > worst_locked_ps)  worst_locked_ps = line_error(coarse, fine);
            if (-line_error(coarse, fine) > worst_locked_ps) worst_locked_ps = -line_error(coarse, fine);
        end
    end

    task automatic watch_start;
        watching = 1'b1;
        worst_locked_ps = 0.0;
        locked_cycles = 0;
    endtask

    // Reduce to x when any bit is x or z
    function automatic logic known(input logic [25:0] bits);
        return (^bits) !== 1'bx;
    endfunction

    task automatic check(input logic ok, input string what);
        if (ok) begin
            passed++;
            $display("  pass  %s", what);
        end else begin
            failed++;
            $display("  FAIL  %s", what);
        end
    endtask

    // Register access
    task automatic apb(input logic write, input logic [2:0] addr, input logic [7:0] data,
                       output logic [7:0] value);
        integer waited;
        @(posedge pclk);
        psel    <= 1'b1;
        penable <= 1'b0;
        pwrite  <= write;
        paddr   <= addr;
        pwdata  <= data;
        @(posedge pclk);
        penable <= 1'b1;
        waited = 0;
        do begin
            @(posedge pclk);
            waited++;
        end while (!pready && waited < 500);
        value   = prdata;
        psel    <= 1'b0;
        penable <= 1'b0;
        if (!pready) begin
            failed++;
            $display("  FAIL  access to %0d did not complete", addr);
        end
    endtask

    task automatic read(input logic [2:0] addr, output logic [7:0] value);
        apb(1'b0, addr, 8'd0, value);
    endtask

    task automatic write(input logic [2:0] addr, input logic [7:0] data);
        logic [7:0] unused;
        apb(1'b1, addr, data, unused);
    endtask

    localparam int FF   = 0;
    localparam int TT   = 1;
    localparam int SS   = 2;
    localparam int WIDE = 3;

    task automatic set_corner(input integer corner);
        residue_ps = RESIDUE_PS;
        scale      = 1.0;
        if (corner == FF) begin
            d0_ps   = FF_D0_PS;
            unit_ps = FF_UNIT_PS;
        end else if (corner == SS) begin
            d0_ps   = SS_D0_PS;
            unit_ps = SS_UNIT_PS;
        end else if (corner == WIDE) begin
            d0_ps      = WIDE_D0_PS;
            unit_ps    = WIDE_UNIT_PS;
            residue_ps = WIDE_RESIDUE;
        end else begin
            d0_ps   = TT_D0_PS;
            unit_ps = TT_UNIT_PS;
        end
    endtask

    // Run the product loop until lock, printing every code change when asked
    task automatic run_to_lock(input integer limit, input logic verbose, output integer cycles);
        logic [11:0] last_code;
        last_code = 12'hfff;
        cycles = 0;
        while (!lock && cycles < limit) begin
            @(posedge clk_logic);
            cycles++;
            #1;
            if (verbose && {coarse, fine} != last_code)
                $display("    cycle %4d  coarse %2d  fine %3d  state %0d  line %7.2f ps",
                         cycles, coarse, fine, dut.u_loop.state, line_delay(coarse, fine));
            last_code = {coarse, fine};
        end
    endtask

    // Check the settled dither: two adjacent fine codes at one coarse code
    task automatic check_dither(input integer length, input string name);
        logic [4:0] first_coarse;
        logic [6:0] low, high;
        logic       held;
        first_coarse = coarse;
        low  = fine;
        high = fine;
        held = lock;
        repeat (length) begin
            @(posedge clk_logic);
            #1;
            if (fine < low)  low  = fine;
            if (fine > high) high = fine;
            if (coarse != first_coarse || !lock) held = 1'b0;
        end
        $display("    dither over %0d cycles: coarse %0d, fine %0d to %0d", length, first_coarse, low, high);
        check(held && (high - low == 1), {name, ": lock held in a two-code dither"});
    endtask

    task automatic start_from_reset(input real period);
        period_ps = period;
        run_clock = 1'b0;
        rst_n     = 1'b0;
        presetn   = 1'b0;
        #20000;
        presetn   = 1'b1;
        run_clock = 1'b1;
        repeat (2) @(posedge clk_logic);
        @(negedge clk_logic);
        rst_n = 1'b1;
    endtask

    // Lock from reset and check the period, STATUS and STEP
    task automatic reset_case(input string name, input real period, input integer calibration,
                              input logic verbose, output integer cycles);
        logic [7:0] status, step_read;
        integer limit, boundary;
        real error, expected_step;
        string verdict;
        start_from_reset(period);
        limit = $rtoi(LOCK_TIME_PS / (8.0 * period));
        run_to_lock(limit, verbose, cycles);
        error = line_error(coarse, fine);
        read(ADDR_STATUS, status);
        read(ADDR_STEP, step_read);

        // The calibration measured the boundary between its two coarse codes
        boundary = dut.u_loop.cal_down ? coarse : coarse - 1;
        expected_step = boundary_step(boundary);
        expected_known = (calibration == CAL_OK) ? 5'd1 << boundary_class(boundary) : 5'd0;
        verdict = $sformatf("%s: lock after %0d cycles (%0.0f ns), line %+0.2f ps, STATUS 0x%02h, STEP %0d",
                            name, cycles, cycles * 8.0 * period / 1000.0, error, status, step_read);
        check(lock === 1'b1 && cycles <= limit && error > -PHASE_PS && error < PHASE_PS
              && status[0] && !status[2] && status[7:5] == STATE_TRACK,
              {verdict, ", locked at one period within 1.5 us"});
        case (calibration)
            CAL_OK:     check(!status[3] && !status[4] && step_read >= expected_step - 2.0
                              && step_read <= expected_step + 2.0,
                              $sformatf("%s: STEP %0d within 2 LSB of the %0d-to-%0d step, %0.1f LSB",
                                        name, step_read, boundary, boundary + 1, expected_step));
            CAL_FAILED: check(status[3] && !status[4] && step_read == DEFAULT_STEP,
                              {name, ": calibration failed in STATUS, default step kept"});
            default:    check(!status[3] && status[4] && step_read == DEFAULT_STEP,
                              {name, ": calibration skipped in STATUS, default step kept"});
        endcase
    endtask

    // Scale the whole line from its present scale to a new one, one edge at a time.
    // A carry across a class already measured must keep lock, and the first
    // carry across any other class must drop it
    integer carries_up, carries_down, first_crossings, wrong_crossings;

    task automatic ramp(input real target, input integer length);
        integer i, boundary;
        logic [4:0] last_coarse;
        logic       last_lock;
        logic       first;
        real start;
        start = scale;
        last_coarse = coarse;
        last_lock = lock;
        for (i = 0; i < length; i++) begin
            @(posedge clk_logic);
            scale = start + (target - start) * (i + 1) / length;
            #1;
            if (coarse != last_coarse) begin
                if (coarse > last_coarse) begin
                    carries_up++;
                    boundary = last_coarse;
                end else begin
                    carries_down++;
                    boundary = coarse;
                end
                first = !expected_known[boundary_class(boundary)];
                if (last_lock) begin
                    if (first) first_crossings++;
                    if (lock == first) wrong_crossings++;
                    if (first) expected_known[boundary_class(boundary)] = 1'b1;
                end
                $display("    cycle %5d  scale %0.3f  carry %2d to %2d  class %0d %s  fine %3d  line %+6.2f ps  lock %b  measured classes %b",
                         i, scale, last_coarse, coarse, boundary_class(boundary), first ? "first " : "repeat",
                         fine, line_error(coarse, fine), lock, dut.u_loop.class_known);
            end
            last_coarse = coarse;
            last_lock = lock;
        end
    endtask

    // Ramp the whole line, then back to its start; lock must end asserted
    task automatic drift_case(input string name, input real first, input real second);
        logic [7:0] status;
        carries_up = 0;
        carries_down = 0;
        first_crossings = 0;
        wrong_crossings = 0;
        write(ADDR_STATUS, 8'b10);
        watch_start();
        ramp(first, $rtoi(15000.0 * (first > 1.0 ? first - 1.0 : 1.0 - first)));
        ramp(second, $rtoi(15000.0 * (second > first ? second - first : first - second)));
        ramp(1.0, $rtoi(15000.0 * (second > 1.0 ? second - 1.0 : 1.0 - second)));
        repeat (80) @(posedge clk_logic);
        #1;
        watching = 1'b0;
        read(ADDR_STATUS, status);
        $display("    %0d carries up, %0d down, %0d first crossings, worst line error with lock high %0.2f ps over %0d cycles",
                 carries_up, carries_down, first_crossings, worst_locked_ps, locked_cycles);
        check(carries_up >= 3 && carries_down >= 3 && lock && !status[1],
              $sformatf("%s: three or more carries each way, locked at the end, no loss in STATUS (0x%02h)",
                        name, status));
        check(wrong_crossings == 0,
              $sformatf("%s: lock kept across every repeat crossing, dropped at every first crossing", name));
        check(worst_locked_ps <= PHASE_PS,
              $sformatf("%s: line within %0.0f ps whenever lock is high (worst %0.2f ps)", name, PHASE_PS,
                        worst_locked_ps));
        scale = 1.0;
    endtask

    // Two adjacent codes over 12 cycles, changing every second cycle
    logic [6:0] history [0:199];
    logic [4:0] coarse_history [0:199];

    function automatic logic is_dither(input integer start, input logic [4:0] settle_coarse);
        logic [6:0] low, high;
        integer i, last_change;
        low  = history[start];
        high = history[start];
        last_change = -1;
        for (i = 0; i < 12; i++) begin
            if (coarse_history[start + i] != settle_coarse) return 1'b0;
            if (history[start + i] < low)  low  = history[start + i];
            if (history[start + i] > high) high = history[start + i];
            if (i > 0 && history[start + i] != history[start + i - 1]) begin
                if (last_change >= 0 && i - last_change != 2) return 1'b0;
                if (last_change < 0 && i > 2) return 1'b0;
                last_change = i;
            end
        end
        return (high - low == 1) && last_change >= 10;
    endfunction

    // Run a preset wrapper and check the preset, then the settled dither
    // Internal state of a preset wrapper's logic
    function automatic logic [13:0] wrapper_state(input integer index);
        case (index)
            0:       return {u_below.u_logic.u_loop.state, u_below.u_logic.u_loop.fine_gear,
                             u_below.u_logic.u_loop.class_known, u_below.u_logic.u_loop.step[4:0]};
            1:       return {u_above.u_logic.u_loop.state, u_above.u_logic.u_loop.fine_gear,
                             u_above.u_logic.u_loop.class_known, u_above.u_logic.u_loop.step[4:0]};
            2:       return {u_carry.u_logic.u_loop.state, u_carry.u_logic.u_loop.fine_gear,
                             u_carry.u_logic.u_loop.class_known, u_carry.u_logic.u_loop.step[4:0]};
            default: return {u_low.u_logic.u_loop.state, u_low.u_logic.u_loop.fine_gear,
                             u_low.u_logic.u_loop.class_known, u_low.u_logic.u_loop.step[4:0]};
        endcase
    endfunction

    task automatic wrapper_case(input integer index, input string name, input real period,
                                input logic [4:0] preset_coarse, input logic [6:0] preset_fine,
                                input logic [4:0] settle_coarse, input integer dither_limit,
                                input integer lock_limit);
        integer cycle, dither_start, lock_cycle;
        logic   defined;
        $display("%s: preset wrapper at T = %0.0f ps", name, period);
        period_ps = period;
        set_corner(TT);
        defined = 1'b1;
        lock_cycle = -1;
        for (cycle = 0; cycle < 200; cycle++) begin
            #(4.0 * period_ps) wrapper_clk[index] = 1'b1;
            #1;
            if (cycle == 0) begin
                $display("    first edge: coarse %0d, fine %0d, lock %b", wrapper_coarse[index],
                         wrapper_fine[index], wrapper_lock[index]);
                check(wrapper_coarse[index] == preset_coarse && wrapper_fine[index] == preset_fine
                      && wrapper_lock[index] === 1'b0
                      && wrapper_state(index) == {STATE_TRACK, 1'b0, 5'b11111, 5'(WRAPPER_STEP)},
                      {name, ": preset codes, tracking, STEP, 4 LSB gear and lock low through the first edge"});
            end
            coarse_history[cycle] = wrapper_coarse[index];
            history[cycle]        = wrapper_fine[index];
            if (!known({13'd0, wrapper_coarse[index], wrapper_fine[index], wrapper_lock[index]})) defined = 1'b0;
            if (wrapper_lock[index] && lock_cycle < 0) lock_cycle = cycle;
            if (cycle < 16)
                $display("    cycle %3d  coarse %2d  fine %3d  late %b  lock %b  line %+7.2f ps", cycle,
                         wrapper_coarse[index], wrapper_fine[index], wrapper_late[index],
                         wrapper_lock[index], line_error(wrapper_coarse[index], wrapper_fine[index]));
            #(4.0 * period_ps - 1) wrapper_clk[index] = 1'b0;
        end
        check(defined, {name, ": outputs never unknown"});

        // Find where the codes first stay on two adjacent values, each held two cycles
        dither_start = -1;
        for (cycle = 0; cycle + 12 < 200 && dither_start < 0; cycle++)
            if (is_dither(cycle, settle_coarse)) dither_start = cycle;
        $display("    two-code dither from cycle %0d, lock flag at cycle %0d", dither_start, lock_cycle);
        check(dither_start >= 0 && dither_start <= dither_limit,
              $sformatf("%s: two-code dither at coarse %0d, each code held two cycles, from cycle %0d or earlier",
                        name, settle_coarse, dither_limit));
        check(lock_cycle > 0 && lock_cycle <= lock_limit,
              $sformatf("%s: lock flag within %0d cycles", name, lock_limit));
    endtask

    // Stop clk_logic for longer than the watchdog allows
    task automatic stop_clock;
        @(negedge clk_logic);
        run_clock = 1'b0;
        wait (dut.clock_dead === 1'b1);
        repeat (4) @(posedge pclk);
    endtask

    integer lock_cycles [4];
    integer cycles, i, corner;
    logic [7:0] value;
    string corner_names [4] = '{"ff", "tt", "ss", "wide"};

    // Codes one edge after an override is released
    logic [2:0]  watched_state;
    logic [11:0] code_after_override = 12'hxxx;

    always @(posedge clk_logic) begin
        #1;
        if (watched_state == STATE_OVERRIDE && dut.u_loop.state != STATE_OVERRIDE)
            code_after_override = {coarse, fine};
        watched_state = dut.u_loop.state;
    end

    initial begin
        // Wrapper outputs must be defined from time 0
        #1;
        check(known({wrapper_coarse[0], wrapper_fine[0], wrapper_lock[0],
                     wrapper_coarse[1], wrapper_fine[1], wrapper_lock[1]})
              && known({wrapper_coarse[2], wrapper_fine[2], wrapper_lock[2],
                        wrapper_coarse[3], wrapper_fine[3], wrapper_lock[3]}),
              "wrappers: outputs defined at time 0");

        // Cold start at 21 frequencies a corner, each with its step calibration
        for (corner = FF; corner <= WIDE; corner++) begin
            set_corner(corner);
            $display("cold start %s: zero-code cell %0.1f ps, unit %0.2f ps, residue %0.2f ps, fine LSB %0.4f ps a cell",
                     corner_names[corner], d0_ps, unit_ps, residue_ps, LSB_PS);
            for (i = 0; i <= 20; i++) begin
                set_corner(corner);
                reset_case($sformatf("cold start %s %0.3f GHz", corner_names[corner], 2.0 + 0.025 * i),
                           1000.0 / (2.0 + 0.025 * i), CAL_OK, 1'b0, cycles);
                if (i == 0) lock_cycles[corner] = cycles;
            end
        end

        // Drift across carries at 2.0 GHz at every corner
        for (corner = FF; corner <= WIDE; corner++) begin
            $display("drift %s 2.0 GHz: whole line scaled 1.0, 0.8, 1.2, 1.0", corner_names[corner]);
            set_corner(corner);
            reset_case({"drift ", corner_names[corner], " start"}, 500.0, CAL_OK, 1'b0, cycles);
            drift_case({"drift ", corner_names[corner], " short first"}, 0.8, 1.2);
            $display("drift %s 2.0 GHz: whole line scaled 1.0, 1.2, 0.8, 1.0", corner_names[corner]);
            set_corner(corner);
            reset_case({"drift ", corner_names[corner], " start"}, 500.0, CAL_OK, 1'b0, cycles);
            drift_case({"drift ", corner_names[corner], " long first"}, 1.2, 0.8);
        end

        // Freeze across a small move of the line
        $display("freeze 2.0 GHz: freeze, move the line by 2 ps, hold 40 cycles, release");
        set_corner(TT);
        reset_case("freeze start", 500.0, CAL_OK, 1'b1, cycles);
        check_dither(64, "freeze start");
        write(ADDR_CONTROL, 8'b010);
        repeat (2) @(posedge clk_logic);
        #1;
        begin : freeze_block
            logic [11:0] frozen_code;
            logic        still;
            frozen_code = {coarse, fine};
            d0_ps = d0_ps + 0.5;
            still = 1'b1;
            repeat (40) begin
                @(posedge clk_logic);
                #1;
                if ({coarse, fine} != frozen_code || !lock) still = 1'b0;
            end
            check(still, "freeze: codes and lock held");
        end
        write(ADDR_CONTROL, 8'b000);
        repeat (60) @(posedge clk_logic);
        #1;
        read(ADDR_STATUS, value);
        check(value[0] && !value[1] && line_error(coarse, fine) > -1.0 && line_error(coarse, fine) < 1.0,
              $sformatf("freeze release: re-tracked with no loss of lock (STATUS 0x%02h, line %+0.2f ps)",
                        value, line_error(coarse, fine)));

        // Lines that calibration must refuse or cannot reach
        set_corner(TT);
        unit_ps = 10.0 * LSB_PS;
        reset_case("10 LSB step 2.0 GHz", 500.0, CAL_FAILED, 1'b0, cycles);
        check_dither(64, "10 LSB step 2.0 GHz");

        set_corner(TT);
        unit_ps = 90.0 * LSB_PS;
        reset_case("90 LSB step 2.0 GHz (fine saturates)", 500.0, CAL_FAILED, 1'b1, cycles);
        set_corner(TT);
        d0_ps = 118.0;
        reset_case("lock at coarse 0, 2.0 GHz", 500.0, CAL_SKIPPED, 1'b1, cycles);

        // With no calibrated step the first carry of each class drops lock,
        // and the classes it has measured then keep it
        $display("drift after a skipped calibration: whole line scaled 1.0, 0.75, 1.0");
        drift_case("drift after a skipped calibration", 0.75, 1.0);

        // Override at about 1.55 T, then release: the search must restart and lock at T
        set_corner(TT);
        reset_case("override start 2.5 GHz", 400.0, CAL_OK, 1'b0, cycles);
        $display("override release 2.5 GHz: override at coarse 12, fine 0 (line %0.2f ps)",
                 line_delay(5'd12, 7'd0));
        write(ADDR_OVERRIDE_COARSE, 8'd12);
        write(ADDR_OVERRIDE_FINE, 8'd0);
        write(ADDR_CONTROL, 8'b100);
        repeat (8) @(posedge clk_logic);
        #1;
        check(coarse == 5'd12 && fine == 7'd0 && !lock, "override: codes follow OVERRIDE, lock clear");
        write(ADDR_CONTROL, 8'b000);
        while (code_after_override === 12'hxxx) begin
            @(posedge clk_logic);
            #1;
        end
        check(code_after_override == 12'd0, "override release: search restarts at minimum delay");
        run_to_lock(468, 1'b0, cycles);
        check(lock && line_error(coarse, fine) < 1.0 && line_error(coarse, fine) > -1.0,
              $sformatf("override release: locked at one period (%+0.2f ps)", line_error(coarse, fine)));
        read(ADDR_STATUS, value);
        check(value[0] && value[7:5] == STATE_TRACK, "override release: STATUS shows lock in tracking");

        // Clock stop at 2.5 GHz, back at 2.0 GHz
        $display("clock stop: lock at 2.5 GHz, stop clk_logic, restart at 2.0 GHz");
        set_corner(SS);
        reset_case("clock stop start 2.5 GHz", 400.0, CAL_OK, 1'b0, cycles);
        read(ADDR_STATUS, value);
        stop_clock();
        check(lock === 1'b0, "clock stop: lock output clear while clk_logic is stopped");
        period_ps = 500.0;
        watch_start();
        run_clock = 1'b1;
        begin : restart_block
            integer first_lock;
            logic   searched;
            first_lock = -1;
            searched = 1'b0;
            for (i = 0; i < 500 && first_lock < 0; i++) begin
                @(posedge clk_logic);
                #1;
                if (dut.u_loop.state == STATE_SEARCH_SHORT && coarse == 5'd0) searched = 1'b1;
                if (lock) first_lock = i;
            end
            $display("    after the restart: search from coarse 0 %b, lock at cycle %0d, line %+0.2f ps",
                     searched, first_lock, line_error(coarse, fine));
            check(searched && first_lock > 40,
                  "clock restart: search from minimum delay, lock qualified afresh");
        end
        repeat (20) @(posedge clk_logic);
        #1;
        watching = 1'b0;
        check(worst_locked_ps <= PHASE_PS && locked_cycles > 0,
              $sformatf("clock restart: line within %0.0f ps whenever lock is high (worst %0.2f ps)",
                        PHASE_PS, worst_locked_ps));
        read(ADDR_STATUS, value);
        check(value[1] && value[0], $sformatf("clock restart: loss of lock kept in STATUS (0x%02h)", value));
        write(ADDR_STATUS, 8'b10);

        // Writes while stopped are held and applied when the clock returns
        $display("writes while clk_logic is stopped: OVERRIDE 12 and 40, then CONTROL override");
        stop_clock();
        write(ADDR_OVERRIDE_COARSE, 8'd12);
        write(ADDR_OVERRIDE_FINE, 8'd40);
        write(ADDR_CONTROL, 8'b100);
        begin : held_block
            logic [7:0] control, override_coarse, override_fine;
            read(ADDR_CONTROL, control);
            read(ADDR_OVERRIDE_COARSE, override_coarse);
            read(ADDR_OVERRIDE_FINE, override_fine);
            check(control == 8'b100 && override_coarse == 8'd12 && override_fine == 8'd40,
                  $sformatf("held writes: CONTROL 0x%02h, OVERRIDE 0x%02h 0x%02h read back while stopped",
                            control, override_coarse, override_fine));
            check(dut.u_regs.override_en === 1'b0, "held writes: nothing applied while stopped");
        end
        run_clock = 1'b1;
        repeat (40) @(posedge clk_logic);
        #1;
        check(coarse == 5'd12 && fine == 7'd40 && dut.u_loop.state == STATE_OVERRIDE && !lock,
              $sformatf("held writes: override in force when the clock returns (coarse %0d, fine %0d, state %0d)",
                        coarse, fine, dut.u_loop.state));
        write(ADDR_CONTROL, 8'b000);
        run_to_lock(468, 1'b0, cycles);
        check(lock && line_error(coarse, fine) > -1.0 && line_error(coarse, fine) < 1.0,
              $sformatf("held writes: override released, locked at one period (%+0.2f ps)",
                        line_error(coarse, fine)));

        // Reads back to back across the watchdog's clear, with the loop frozen so
        // that every register has one right answer after the clock returns. The
        // restart moves by a pclk cycle each round to sweep the clear across a read
        $display("reads around the watchdog clear: STATUS read in lock, freeze, stop, then STEP, COARSE, FINE");
        read(ADDR_STATUS, value);
        write(ADDR_CONTROL, 8'b010);
        begin : read_block
            integer dead_reads, live_reads, across, wrong, delay;
            logic [2:0] addr;
            logic [7:0] expected;
            logic       was_dead;
            dead_reads = 0;
            live_reads = 0;
            across = 0;
            wrong = 0;
            for (delay = 2; delay < 10; delay++) begin
                read(ADDR_STATUS, value);
                stop_clock();
                fork
                    begin
                        repeat (delay) @(posedge pclk);
                        run_clock = 1'b1;
                    end
                    for (i = 0; i < 12; i++) begin
                        addr = (i % 3 == 0) ? ADDR_STEP : (i % 3 == 1) ? ADDR_COARSE : ADDR_FINE;
                        was_dead = dut.clock_dead;
                        read(addr, value);
                        if (was_dead && !dut.clock_dead) across++;
                        if (was_dead) dead_reads++;
                        else          live_reads++;
                        expected = (addr == ADDR_STEP) ? 8'(DEFAULT_STEP) : 8'd0;
                        if (value !== expected) begin
                            wrong++;
                            $display("    restart after %0d: read %0d of register %0d returned 0x%02h",
                                     delay, i, addr, value);
                        end
                    end
                join
                repeat (20) @(posedge clk_logic);
            end
            $display("    %0d reads started while stopped, %0d of them ending after the clear, %0d after it",
                     dead_reads, across, live_reads);
            check(across > 0 && live_reads > 0 && wrong == 0,
                  "reads around the watchdog clear: each returns the register it addressed");
        end
        read(ADDR_CONTROL, value);
        check(value == 8'b010 && dut.u_regs.freeze && dut.u_loop.state == STATE_SEARCH_SHORT && coarse == 5'd0,
              $sformatf("clock return: freeze restored and in force, CONTROL 0x%02h", value));
        write(ADDR_CONTROL, 8'b000);

        // Loss of lock returns tracking to the 4 LSB gear
        $display("loss of lock: move the locked line by 30 ps");
        set_corner(TT);
        reset_case("loss start 2.0 GHz", 500.0, CAL_OK, 1'b0, cycles);
        write(ADDR_STATUS, 8'b10);
        d0_ps = d0_ps - 7.5;
        while (lock) @(posedge clk_logic);
        #1;
        begin : loss_block
            logic [6:0] dropped_fine;
            integer change;
            dropped_fine = fine;
            @(posedge clk_logic);
            #1;
            change = fine - dropped_fine;
            $display("    lock dropped at fine %0d, next fine %0d, gear %b", dropped_fine, fine, dut.u_loop.fine_gear);
            check(change == 4 || change == -4, "loss of lock: next step is 4 LSB");
        end
        run_to_lock(468, 1'b0, cycles);
        read(ADDR_STATUS, value);
        check(lock && value[1] && line_error(coarse, fine) > -1.0 && line_error(coarse, fine) < 1.0,
              $sformatf("loss of lock: flagged and relocked at one period (STATUS 0x%02h)", value));

        // An upset into the unused state code restarts the search
        $display("unused state: force state 7 for one edge");
        @(posedge clk_logic);
        #1;
        force dut.u_loop.state = 3'd7;
        #1;
        release dut.u_loop.state;
        @(posedge clk_logic);
        #1;
        check(dut.u_loop.state == STATE_SEARCH_SHORT && coarse == 5'd0 && fine == 7'd0 && !lock,
              $sformatf("unused state: search restarts at minimum delay (state %0d)", dut.u_loop.state));
        run_to_lock(468, 1'b0, cycles);
        check(lock === 1'b1, "unused state: locked again");

        // A line that reaches one period only at coarse 31
        set_corner(TT);
        unit_ps = 15.0 * LSB_PS;
        d0_ps = 125.0 - 30.5 * unit_ps - 4.5 * RESIDUE_PS;
        $display("search to coarse 31: line at fine 0 %0.2f ps at coarse 30, %0.2f ps at 31",
                 line_delay(5'd30, 7'd0), line_delay(5'd31, 7'd0));
        start_from_reset(500.0);
        begin : top_block
            integer highest;
            highest = 0;
            cycles = 0;
            while (dut.u_loop.state < 3'd2 && cycles < 200) begin
                @(posedge clk_logic);
                #1;
                cycles++;
                if (coarse > highest) highest = coarse;
            end
            check(highest == 31 && dut.u_loop.state == 3'd2 && coarse == 5'd30,
                  $sformatf("search to coarse 31: tests 31 and hands over at 30 (highest %0d, state %0d, coarse %0d)",
                            highest, dut.u_loop.state, coarse));
        end
        run_to_lock(468, 1'b0, cycles);
        check(lock && line_error(coarse, fine) > -1.0 && line_error(coarse, fine) < 1.0,
              $sformatf("search to coarse 31: locked at one period (%+0.2f ps)", line_error(coarse, fine)));

        // A line that never reaches one period stops at coarse 31
        d0_ps = d0_ps - 5.0;
        $display("end-stop: line at coarse 31, fine 0 %0.2f ps", line_delay(5'd31, 7'd0));
        start_from_reset(500.0);
        repeat (150) @(posedge clk_logic);
        #1;
        read(ADDR_STATUS, value);
        check(coarse == 5'd31 && value[2] && value[7:5] == STATE_HALT && !lock,
              $sformatf("end-stop: halts at coarse 31 with the flag (STATUS 0x%02h)", value));
        write(ADDR_CONTROL, 8'b001);
        read(ADDR_STATUS, value);
        check(value[7:5] <= 3'd1 && !value[2],
              $sformatf("end-stop: restart leaves the halt and searches again (STATUS 0x%02h)", value));
        run_clock = 1'b0;

        // Presets 8 LSB from the dither codes, then one that carries up on its way
        wrapper_case(0, "wrapper 8 LSB below lock", 400.0, 5'(BELOW_COARSE), 7'(BELOW_FINE),
                     5'(BELOW_COARSE), 4, 80);
        wrapper_case(1, "wrapper 8 LSB above lock", 500.0, 5'(ABOVE_COARSE), 7'(ABOVE_FINE),
                     5'(ABOVE_COARSE), 4, 80);
        wrapper_case(2, "wrapper carry by PRESET_STEP", 500.0, 5'(CARRY_COARSE), 7'(CARRY_FINE),
                     5'(CARRY_COARSE + 1), 12, 80);

        // Fine below the carry threshold: the first decision carries down by PRESET_STEP
        $display("wrapper low fine: preset coarse %0d, fine %0d", LOW_COARSE, LOW_FINE);
        period_ps = 500.0;
        set_corner(TT);
        #(4.0 * period_ps) wrapper_clk[3] = 1'b1;
        #(4.0 * period_ps) wrapper_clk[3] = 1'b0;
        #(4.0 * period_ps) wrapper_clk[3] = 1'b1;
        #1;
        $display("    after the first decision: coarse %0d, fine %0d", wrapper_coarse[3], wrapper_fine[3]);
        check(wrapper_coarse[3] == 5'(LOW_COARSE - 1) && wrapper_fine[3] == 7'(LOW_FINE + WRAPPER_STEP),
              $sformatf("wrapper low fine: carry to coarse %0d, fine %0d", LOW_COARSE - 1,
                        LOW_FINE + WRAPPER_STEP));
        repeat (150) begin
            #(4.0 * period_ps - 1) wrapper_clk[3] = 1'b0;
            #(4.0 * period_ps) wrapper_clk[3] = 1'b1;
            #1;
        end
        check(wrapper_lock[3] && line_error(wrapper_coarse[3], wrapper_fine[3]) < 1.0
              && line_error(wrapper_coarse[3], wrapper_fine[3]) > -1.0,
              "wrapper low fine: locked at one period");

        for (corner = FF; corner <= WIDE; corner++)
            $display("lock time %s at 2.0 GHz: %0d logic cycles (%0.1f ns)", corner_names[corner],
                     lock_cycles[corner], lock_cycles[corner] * 4.0);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "behavioural loop failed");
        $finish;
    end

endmodule
