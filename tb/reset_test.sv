// Reset test for unknown outputs

`timescale 1ps / 1ps

module reset_test;

    localparam int CYCLES   = 400;
    localparam int ACCESSES = 300;

    logic       clk_logic = 1'b0;
    logic       clock_on  = 1'b1;
    logic       rst_n     = 1'b0;
    logic       pd_late   = 1'b0;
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

    integer passed = 0;
    integer failed = 0;
    integer unknown_cycles = 0;
    logic   watching = 1'b0;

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

    // Clocks: 4 ns logic, 7 ns register port (8 ns in the aliasing check)
    always begin
        #2000;
        if (clock_on) clk_logic = ~clk_logic;
    end

    integer pclk_half = 3500;

    always #(pclk_half) pclk = ~pclk;

    // Random decisions, changed away from the sampling edge
    always @(negedge clk_logic) pd_late <= $urandom_range(1, 0);

    // Reduce to x when any bit is x or z
    function automatic logic known(input logic [21:0] bits);
        return (^bits) !== 1'bx;
    endfunction

    // Watch every output on both clocks
    always @(posedge clk_logic or posedge pclk) begin
        if (watching && !known({coarse, fine, lock, prdata, pready})) begin
            unknown_cycles++;
            if (unknown_cycles <= 5)
                $display("  unknown output at %0t ps: coarse %b fine %b lock %b prdata %b pready %b",
                         $time, coarse, fine, lock, prdata, pready);
        end
    end

    task automatic check(input logic ok, input string what);
        if (ok) begin
            passed++;
            $display("  pass  %s", what);
        end else begin
            failed++;
            $display("  FAIL  %s", what);
        end
    endtask

    // One access; returns the data and whether pready came within the limit
    task automatic apb(input logic write, input logic [2:0] addr, input logic [7:0] data,
                       output logic [7:0] value, output logic done);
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
        end while (!pready && waited < 200);
        done    = pready;
        value   = prdata;
        psel    <= 1'b0;
        penable <= 1'b0;
    endtask

    task automatic reset_pulse;
        #1000;
        rst_n   = 1'b0;
        presetn = 1'b0;
        #20000;
        presetn = 1'b1;
        @(negedge clk_logic);
        rst_n = 1'b1;
    endtask

    integer i, cycles, bad_accesses, unknown_reads;
    logic [7:0] value;
    logic [2:0] addr;
    logic [7:0] data;
    logic       write;
    logic       done;

    initial begin
        $display("reset test: %0d logic cycles, %0d register accesses", CYCLES, ACCESSES);

        // Release the power-up resets. Both are low from time zero, so no flop sees
        // a falling edge. rst_n is released after clk_logic's first rising edge
        // (2 ns) and before pclk's (3.5 ns), so the port never sees it. presetn
        // spans pclk's first edges
        #3000;
        rst_n = 1'b1;
        #17000;
        presetn = 1'b1;
        watching = 1'b1;
        repeat (2) @(posedge clk_logic);
        check(known({coarse, fine, lock, prdata, pready}), "outputs known right after reset");
        repeat (4) @(posedge clk_logic);
        check(dut.loop_reset_chain === 2'b11 && dut.control_reset_chain === 2'b11
              && dut.u_regs.logic_reset === 1'b0,
              "reset from time zero: loop and registers released, port running");

        // Random decisions alone
        for (cycles = 0; cycles < CYCLES; cycles++) begin
            @(posedge clk_logic);
            if (cycles % 100 == 99) $display("  %0d cycles, %0d unknown", cycles + 1, unknown_cycles);
        end
        check(unknown_cycles == 0, $sformatf("no unknown output over %0d random decisions", CYCLES));

        // Random register accesses; override is kept off so the loop keeps running
        bad_accesses  = 0;
        unknown_reads = 0;
        for (i = 0; i < ACCESSES; i++) begin
            addr  = 3'($urandom_range(7, 0));
            write = 1'($urandom_range(1, 0));
            data  = 8'($urandom_range(255, 0));
            if (addr == 3'd4) data[2] = 1'b0;
            apb(write, addr, data, value, done);
            if (!done) bad_accesses++;
            if (!write && !known({14'd0, value})) unknown_reads++;
            if (i % 100 == 99) $display("  %0d accesses, %0d incomplete, %0d unknown reads", i + 1,
                                        bad_accesses, unknown_reads);
        end
        check(bad_accesses == 0, "every access completed");
        check(unknown_reads == 0, "every read returned known data");
        check(unknown_cycles == 0, "no unknown output during register accesses");

        // Override and release
        apb(1'b1, 3'd5, 8'd12, value, done);
        apb(1'b1, 3'd6, 8'd100, value, done);
        apb(1'b1, 3'd4, 8'b100, value, done);
        repeat (4) @(posedge clk_logic);
        #1;
        check(coarse == 5'd12 && fine == 7'd100 && lock == 1'b0, "override drives the codes");
        begin : release_block
            logic searched;
            searched = 1'b0;
            fork
                apb(1'b1, 3'd4, 8'b000, value, done);
                repeat (40) begin
                    @(posedge clk_logic);
                    #1;
                    if (dut.u_loop.state == 3'd0 && coarse == 5'd0 && fine == 7'd0) searched = 1'b1;
                end
            join
            check(searched, "override release starts the search");
        end

        // Stop clk_logic: accesses must still complete, lock must drop
        clock_on = 1'b0;
        repeat (100) @(posedge pclk);
        apb(1'b0, 3'd0, 8'd0, value, done);
        check(done && value[1] && !value[0] && lock == 1'b0,
              $sformatf("clk_logic stopped: STATUS 0x%02h, loss of lock set, lock clear", value));
        apb(1'b1, 3'd4, 8'b010, value, done);
        check(done && dut.u_regs.freeze === 1'b0, "clk_logic stopped: write completes, held");
        apb(1'b0, 3'd4, 8'd0, value, done);
        check(done && value == 8'b010, $sformatf("clk_logic stopped: CONTROL reads back 0x%02h", value));
        clock_on = 1'b1;
        repeat (20) @(posedge clk_logic);
        apb(1'b0, 3'd1, 8'd0, value, done);
        check(done && known({14'd0, value}), "clk_logic restarted: read completes");
        apb(1'b0, 3'd4, 8'd0, value, done);
        check(done && value == 8'b010 && dut.u_regs.freeze === 1'b1,
              "clk_logic restarted: held freeze in force, CONTROL reads it");
        apb(1'b1, 3'd4, 8'b000, value, done);
        apb(1'b1, 3'd0, 8'b10, value, done);
        apb(1'b0, 3'd0, 8'd0, value, done);
        check(done && !value[1], $sformatf("loss of lock clears on write (STATUS 0x%02h)", value));

        // Run pclk at half clk_logic, where a sampled toggle would look still
        begin : ratio_block
            logic false_dead;
            pclk_half = 4000;
            false_dead = 1'b0;
            repeat (500) begin
                @(posedge pclk);
                if (dut.u_regs.clock_dead) false_dead = 1'b1;
            end
            check(!false_dead, "pclk at half clk_logic: clk_logic never reported stopped");
            pclk_half = 3500;
        end

        // Logic reset alone after an odd number of accesses: nothing may replay
        $display("logic reset with the last command a freeze");
        apb(1'b1, 3'd4, 8'b010, value, done);
        if (dut.u_regs.request !== 1'b1) begin
            apb(1'b0, 3'd0, 8'd0, value, done);
            apb(1'b1, 3'd4, 8'b010, value, done);
        end
        check(dut.u_regs.request === 1'b1 && dut.u_regs.freeze === 1'b1, "freeze in force, request toggled");
        #1000;
        rst_n = 1'b0;
        #20000;
        @(negedge clk_logic);
        rst_n = 1'b1;
        begin : replay_block
            logic replayed;
            replayed = 1'b0;
            repeat (40) begin
                @(posedge clk_logic);
                #1;
                if (dut.u_regs.freeze !== 1'b0) replayed = 1'b1;
            end
            apb(1'b0, 3'd4, 8'd0, value, done);
            check(done && !replayed && value == 8'd0,
                  $sformatf("logic reset: no command replayed, CONTROL reads 0x%02h", value));
        end

        // A write made after pclk's release but before clk_logic's must be kept
        $display("logic reset released while clk_logic is held");
        @(negedge clk_logic);
        clock_on = 1'b0;
        rst_n = 1'b0;
        #20000;
        rst_n = 1'b1;
        repeat (3) @(posedge pclk);
        fork
            apb(1'b1, 3'd4, 8'b010, value, done);
            begin
                repeat (12) @(posedge pclk);
                clock_on = 1'b1;
            end
        join
        check(done && dut.u_regs.clock_dead === 1'b0, "logic reset: write completes once clk_logic runs");
        repeat (4) @(posedge clk_logic);
        apb(1'b0, 3'd4, 8'd0, value, done);
        check(done && value == 8'b010 && dut.u_regs.freeze === 1'b1,
              $sformatf("logic reset: write kept, in force, CONTROL reads 0x%02h", value));

        // Register port reset alone clears the commands in force, not the loop
        $display("register port reset alone");
        begin : port_block
            logic loop_reset;
            loop_reset = 1'b0;
            fork
                begin
                    #1000;
                    presetn = 1'b0;
                    #20000;
                    presetn = 1'b1;
                end
                repeat (12) begin
                    @(posedge pclk);
                    if (dut.loop_reset_chain !== 2'b11) loop_reset = 1'b1;
                end
            join
            repeat (4) @(posedge clk_logic);
            apb(1'b0, 3'd4, 8'd0, value, done);
            check(done && value == 8'd0 && dut.u_regs.freeze === 1'b0 && !loop_reset,
                  $sformatf("port reset: freeze cleared, CONTROL reads 0x%02h, loop not reset", value));
        end

        // Plant an unknown fine bit on request, to show that the watch catches it
        if ($test$plusargs("plant_unknown")) begin
            $display("planting an unknown fine bit for one logic cycle");
            @(posedge clk_logic);
            #1;
            force dut.u_loop.fine[0] = 1'bx;
            @(posedge clk_logic);
            #1;
            release dut.u_loop.fine[0];
        end

        // Reset again in mid-run
        reset_pulse();
        repeat (2) @(posedge clk_logic);
        check(known({coarse, fine, lock, prdata, pready}) && coarse == 5'd0 && fine == 7'd0,
              "outputs known and at minimum delay after a second reset");
        repeat (100) @(posedge clk_logic);
        check(unknown_cycles == 0, "no unknown output at any edge after reset");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "reset test failed");
        $finish;
    end

endmodule
