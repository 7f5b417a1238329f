// Closed-loop bench on a behavioural line

`timescale 1ps / 1fs

module behav_loop;

    localparam real STEP_C_PS = 7.0;

    // Wrapper presets: first late fine code 17 at coarse 4 (2.5 GHz) and 50 at coarse 7 (2.0 GHz)
    localparam int BELOW_COARSE = 4;
    localparam int BELOW_FINE   = 17 - 8;
    localparam int ABOVE_COARSE = 7;
    localparam int ABOVE_FINE   = 49 + 8;
    localparam int OFFSET_FINE  = 50 + 8;
    localparam int CLAMP_COARSE = 5;
    localparam int CLAMP_FINE   = 0;

    localparam logic [2:0] ADDR_STATUS          = 3'd0;
    localparam logic [2:0] ADDR_COARSE          = 3'd1;
    localparam logic [2:0] ADDR_FINE            = 3'd2;
    localparam logic [2:0] ADDR_STEP            = 3'd3;
    localparam logic [2:0] ADDR_CONTROL         = 3'd4;
    localparam logic [2:0] ADDR_OVERRIDE_COARSE = 3'd5;
    localparam logic [2:0] ADDR_OVERRIDE_FINE   = 3'd6;

    localparam logic [2:0] STATE_TRACK = 3'd4;

    localparam int CAL_OK      = 0;
    localparam int CAL_FAILED  = 1;
    localparam int CAL_SKIPPED = 2;

    real period_ps;
    real step_f_ps;
    real d0_ps = 70.0;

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

    loop_wrapper #(.PRESET_COARSE(BELOW_COARSE), .PRESET_FINE(BELOW_FINE)) u_below (
        .clk_logic (wrapper_clk[0]),
        .pd_late   (wrapper_late[0]),
        .coarse    (wrapper_coarse[0]),
        .fine      (wrapper_fine[0]),
        .lock      (wrapper_lock[0])
    );

    loop_wrapper #(.PRESET_COARSE(ABOVE_COARSE), .PRESET_FINE(ABOVE_FINE)) u_above (
        .clk_logic (wrapper_clk[1]),
        .pd_late   (wrapper_late[1]),
        .coarse    (wrapper_coarse[1]),
        .fine      (wrapper_fine[1]),
        .lock      (wrapper_lock[1])
    );

    loop_wrapper #(.PRESET_COARSE(CLAMP_COARSE), .PRESET_FINE(CLAMP_FINE)) u_clamp (
        .clk_logic (wrapper_clk[2]),
        .pd_late   (wrapper_late[2]),
        .coarse    (wrapper_coarse[2]),
        .fine      (wrapper_fine[2]),
        .lock      (wrapper_lock[2])
    );

    // Line of four cells; the detector reads late when tap 4 rises while tap 0 is high
    function automatic real line_delay(input logic [4:0] c, input logic [6:0] f);
        return 4.0 * (d0_ps + STEP_C_PS * c + step_f_ps * f);
    endfunction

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

    loop_wrapper #(.PRESET_COARSE(ABOVE_COARSE), .PRESET_FINE(OFFSET_FINE)) u_offset (
        .clk_logic (wrapper_clk[3]),
        .pd_late   (wrapper_late[3]),
        .coarse    (wrapper_coarse[3]),
        .fine      (wrapper_fine[3]),
        .lock      (wrapper_lock[3])
    );

    genvar g;
    generate
        for (g = 0; g < 4; g++) begin : g_line
            always @(negedge wrapper_clk[g])
                wrapper_late[g] <= detector(line_delay(wrapper_coarse[g], wrapper_fine[g]));
        end
    endgenerate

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

    // Run the product loop until lock, printing every code change
    task automatic run_to_lock(input integer limit, output integer cycles);
        logic [11:0] last_code;
        last_code = 12'hfff;
        cycles = 0;
        while (!lock && cycles < limit) begin
            @(posedge clk_logic);
            cycles++;
            #1;
            if ({coarse, fine} != last_code)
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

    task automatic start_from_reset(input real period, input real step_f);
        period_ps = period;
        step_f_ps = step_f;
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
    task automatic reset_case(input string name, input real period, input real step_f,
                              input integer limit, input integer calibration, output integer cycles);
        logic [7:0] status, step_read;
        real delay, expected_step;
        $display("%s: reset at T = %0.0f ps, cell %0.0f ps + coarse x %0.0f ps + fine x %0.2f ps",
                 name, period, d0_ps, STEP_C_PS, step_f);
        start_from_reset(period, step_f);
        run_to_lock(limit, cycles);
        delay = line_delay(coarse, fine);
        $display("    lock after %0d logic cycles (%0.1f ns), line %0.2f ps", cycles,
                 cycles * 8.0 * period / 1000.0, delay);
        check(lock === 1'b1 && cycles <= limit, $sformatf("%s: lock within %0d cycles", name, limit));
        check(delay > period - 4.0 * step_f - 0.01 && delay < period + 4.0 * step_f + 0.01,
              $sformatf("%s: locked at one period (%0.2f ps)", name, delay));

        read(ADDR_STATUS, status);
        read(ADDR_STEP, step_read);
        expected_step = STEP_C_PS / step_f;
        $display("    STATUS 0x%02h, STEP %0d (line step %0.1f LSB)", status, step_read, expected_step);
        check(status[0] && !status[2] && status[7:5] == STATE_TRACK,
              {name, ": STATUS shows lock in tracking, no end-stop"});
        case (calibration)
            CAL_OK:     check(!status[3] && !status[4] && step_read >= expected_step - 2.0
                              && step_read <= expected_step + 2.0,
                              {name, ": STEP within 2 LSB of the line step"});
            CAL_FAILED: check(status[3] && !status[4] && step_read == 8'd48,
                              {name, ": calibration failed in STATUS, default step kept"});
            default:    check(!status[3] && status[4] && step_read == 8'd48,
                              {name, ": calibration skipped in STATUS, default step kept"});
        endcase
        check_dither(64, name);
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

    // Ramp the cell delay and count carries; lock must hold throughout
    task automatic drift_case(input real change_ps, input integer length);
        integer i, up, down;
        logic [4:0] last_coarse;
        logic       held;
        real start_ps;
        start_ps = d0_ps;
        up = 0;
        down = 0;
        held = 1'b1;
        last_coarse = coarse;
        for (i = 0; i < length; i++) begin
            @(posedge clk_logic);
            d0_ps = start_ps + change_ps * (i + 1) / length;
            #1;
            if (coarse > last_coarse) up++;
            if (coarse < last_coarse) down++;
            if (coarse != last_coarse)
                $display("    cycle %5d  carry to coarse %2d  fine %3d  line %7.2f ps", i, coarse, fine,
                         line_delay(coarse, fine));
            last_coarse = coarse;
            if (!lock) held = 1'b0;
        end
        repeat (40) @(posedge clk_logic);
        #1;
        if (!lock) held = 1'b0;
        $display("    cell delay %0.1f to %0.1f ps: %0d carries up, %0d down", start_ps, d0_ps, up, down);
        check(held && (change_ps > 0.0 ? down >= 3 && up == 0 : up >= 3 && down == 0),
              $sformatf("drift %0.0f ps: three or more carries, lock held", change_ps));
        check(line_delay(coarse, fine) > period_ps - 1.0 && line_delay(coarse, fine) < period_ps + 1.0,
              $sformatf("drift %0.0f ps: still at one period (%0.2f ps)", change_ps, line_delay(coarse, fine)));
    endtask

    // Run a preset wrapper and check that it settles into a two-code dither
    task automatic wrapper_case(input integer index, input string name, input real period,
                                input logic [4:0] settle_coarse, input integer dither_limit,
                                input integer lock_limit);
        integer cycle, dither_start, lock_cycle;
        logic       defined;
        $display("%s: preset wrapper at T = %0.0f ps", name, period);
        period_ps = period;
        step_f_ps = 0.12;
        defined = 1'b1;
        lock_cycle = -1;
        for (cycle = 0; cycle < 200; cycle++) begin
            #(4.0 * period_ps) wrapper_clk[index] = 1'b1;
            #1;
            coarse_history[cycle] = wrapper_coarse[index];
            history[cycle]        = wrapper_fine[index];
            if (!known({13'd0, wrapper_coarse[index], wrapper_fine[index], wrapper_lock[index]})) defined = 1'b0;
            if (wrapper_lock[index] && lock_cycle < 0) lock_cycle = cycle;
            if (cycle < 24)
                $display("    cycle %3d  coarse %2d  fine %3d  late %b  lock %b  line %7.2f ps", cycle,
                         wrapper_coarse[index], wrapper_fine[index], wrapper_late[index],
                         wrapper_lock[index], line_delay(wrapper_coarse[index], wrapper_fine[index]));
            #(4.0 * period_ps - 1) wrapper_clk[index] = 1'b0;
        end
        check(defined, {name, ": outputs never unknown"});

        // Find where the codes first stay on two adjacent values, each held two cycles
        dither_start = -1;
        for (cycle = 0; cycle + 12 < 200 && dither_start < 0; cycle++)
            if (is_dither(cycle, settle_coarse)) dither_start = cycle;
        $display("    two-code dither from cycle %0d, lock flag at cycle %0d", dither_start, lock_cycle);
        check(dither_start >= 0 && dither_start <= dither_limit,
              $sformatf("%s: two-code dither, each code held two cycles, from cycle %0d or earlier",
                        name, dither_limit));
        check(lock_cycle > 0 && lock_cycle <= lock_limit,
              $sformatf("%s: lock flag within %0d cycles", name, lock_limit));
    endtask

    integer lock_cycles_2g0, lock_cycles_2g5, cycles;

    // Codes one edge after an override is released
    logic [2:0]  watched_state;
    logic [11:0] code_after_override = 12'hxxx;

    always @(posedge clk_logic) begin
        #1;
        if (watched_state == 3'd5 && dut.u_loop.state != 3'd5) code_after_override = {coarse, fine};
        watched_state = dut.u_loop.state;
    end

    logic [7:0] value;

    initial begin
        // Wrapper outputs must be defined from time 0
        #1;
        check(known({wrapper_coarse[0], wrapper_fine[0], wrapper_lock[0],
                     wrapper_coarse[1], wrapper_fine[1], wrapper_lock[1]})
              && known({wrapper_coarse[2], wrapper_fine[2], wrapper_lock[2],
                        wrapper_coarse[3], wrapper_fine[3], wrapper_lock[3]}),
              "wrappers: outputs defined at time 0");

        reset_case("reset 2.0 GHz", 500.0, 0.12, 375, CAL_OK, lock_cycles_2g0);
        // Ramp the line by over 20 % each way, then freeze across a step
        $display("drift 2.0 GHz: cell delay ramp from lock");
        drift_case(30.0, 3000);
        drift_case(-60.0, 6000);
        drift_case(30.0, 3000);
        read(ADDR_STATUS, value);
        check(value[0] && !value[1], $sformatf("drift: no loss of lock in STATUS (0x%02h)", value));

        $display("freeze 2.0 GHz: freeze, move the line by 2 ps, hold 40 cycles, release");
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
        check(value[0] && !value[1] && line_delay(coarse, fine) > period_ps - 1.0
              && line_delay(coarse, fine) < period_ps + 1.0,
              $sformatf("freeze release: re-tracked with no loss of lock (STATUS 0x%02h, line %0.2f ps)",
                        value, line_delay(coarse, fine)));
        d0_ps = 70.0;

        reset_case("small line step 2.0 GHz", 500.0, 0.35, 375, CAL_FAILED, cycles);
        reset_case("large line step 2.0 GHz", 500.0, 0.07, 375, CAL_FAILED, cycles);
        d0_ps = 120.0;
        reset_case("lock at coarse 0, 2.0 GHz", 500.0, 0.12, 375, CAL_SKIPPED, cycles);
        d0_ps = 70.0;
        reset_case("reset 2.5 GHz", 400.0, 0.12, 468, CAL_OK, lock_cycles_2g5);

        // Override at about 1.55 T, then release: the search must restart and lock at T
        $display("override release 2.5 GHz: override at coarse 12, fine 0 (line %0.2f ps)", line_delay(5'd12, 7'd0));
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
        run_to_lock(468, cycles);
        check(lock && line_delay(coarse, fine) < period_ps + 1.0 && line_delay(coarse, fine) > period_ps - 1.0,
              $sformatf("override release: locked at one period (%0.2f ps)", line_delay(coarse, fine)));
        read(ADDR_STATUS, value);
        check(value[0] && value[7:5] == STATE_TRACK, "override release: STATUS shows lock in tracking");

        // Presets 8 LSB from the dither codes, then one 8 LSB above the first late code
        wrapper_case(0, "wrapper 8 LSB below lock", 400.0, 5'(BELOW_COARSE), 4, 80);
        wrapper_case(1, "wrapper 8 LSB above lock", 500.0, 5'(ABOVE_COARSE), 4, 80);
        wrapper_case(3, "wrapper 8 LSB above the first late code", 500.0, 5'(ABOVE_COARSE), 10, 80);

        // Fine at 0 with the line long: a clamp carry must step coarse down by one
        $display("clamp carry: preset coarse 5, fine 0, line longer than T");
        period_ps = 400.0;
        step_f_ps = 0.12;
        #(4.0 * period_ps) wrapper_clk[2] = 1'b1;
        #(4.0 * period_ps) wrapper_clk[2] = 1'b0;
        #(4.0 * period_ps) wrapper_clk[2] = 1'b1;
        #1;
        $display("    after the first decision: coarse %0d, fine %0d", wrapper_coarse[2], wrapper_fine[2]);
        check(wrapper_coarse[2] == 5'd4 && wrapper_fine[2] == 7'd48, "clamp carry: coarse 5 to 4, fine 0 to 48");
        repeat (150) begin
            #(4.0 * period_ps - 1) wrapper_clk[2] = 1'b0;
            #(4.0 * period_ps) wrapper_clk[2] = 1'b1;
            #1;
        end
        check(wrapper_lock[2] && line_delay(wrapper_coarse[2], wrapper_fine[2]) < period_ps + 1.0
              && line_delay(wrapper_coarse[2], wrapper_fine[2]) > period_ps - 1.0,
              "clamp carry: locked at one period");

        $display("lock time at 2.0 GHz: %0d logic cycles (%0.1f ns)", lock_cycles_2g0, lock_cycles_2g0 * 4.0);
        $display("lock time at 2.5 GHz: %0d logic cycles (%0.1f ns)", lock_cycles_2g5, lock_cycles_2g5 * 3.2);
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "behavioural loop failed");
        $finish;
    end

endmodule
