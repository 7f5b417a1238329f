// Outquad register port

module outquad_regs #(
    parameter int DEAD_CYCLES = 64
) (
    // clk_logic side
    input  logic       clk_logic,
    input  logic       command_reset_n,
    input  logic       control_reset_n,
    input  logic       watchdog_reset_n,
    input  logic [7:0] status,
    input  logic [4:0] coarse,
    input  logic [6:0] fine,
    input  logic [6:0] step,
    output logic       restart,
    output logic       freeze,
    output logic       override_en,
    output logic [4:0] override_coarse,
    output logic [6:0] override_fine,
    output logic       clear_loss,

    // APB side
    output logic       clock_dead,
    output logic       port_stopped,
    output logic       loop_hold,
    input  logic       pclk,
    input  logic       port_reset_n,
    input  logic       logic_reset_n,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [2:0] paddr,
    // Bit 7 of every writable register is reserved and ignored
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [7:0] prdata,
    output logic       pready
);

    localparam logic [2:0] ADDR_STATUS          = 3'd0;
    localparam logic [2:0] ADDR_COARSE          = 3'd1;
    localparam logic [2:0] ADDR_FINE            = 3'd2;
    localparam logic [2:0] ADDR_STEP            = 3'd3;
    localparam logic [2:0] ADDR_CONTROL         = 3'd4;
    localparam logic [2:0] ADDR_OVERRIDE_COARSE = 3'd5;
    localparam logic [2:0] ADDR_OVERRIDE_FINE   = 3'd6;

    // The loop's STEP in reset, answered while the port is stopped
    localparam logic [6:0] RESET_STEP = 7'd33;

    localparam int COUNT_BITS = $clog2(DEAD_CYCLES + 1);
    localparam logic [COUNT_BITS-1:0] DEAD_COUNT = COUNT_BITS'(DEAD_CYCLES);

    // Request held on pclk while a handshake is open
    logic       request;
    logic [2:0] request_addr;
    logic       request_write;
    logic [2:0] request_data;
    logic       request_clear;

    // Register values in force, kept on pclk
    logic [4:0] shadow_coarse;
    logic [6:0] shadow_fine;
    logic       shadow_freeze;
    logic       shadow_override;

    logic       request_sync;
    logic       acknowledge;
    logic       acknowledge_sync;
    logic       command;
    logic [7:0] snapshot;

    logic       ping;
    logic       ping_sync;
    logic       echo;
    logic       echo_sync;
    logic [COUNT_BITS-1:0] idle_count;
    logic       clock_lost;
    logic       restore;
    logic       restoring;

    logic       reset_stretch;
    logic       logic_reset;
    logic       logic_reset_seen;
    logic       reset_start;
    logic       stopped;

    logic       busy;
    logic [2:0] read_addr;
    logic       access;
    logic       link_idle;
    logic       issue;
    logic       dead_access;
    logic       shadow_write;
    logic       held_write;
    logic [7:0] live_data;
    logic [7:0] dead_data;

    // Take commands on clk_logic
    outquad_sync u_request_sync (
        .clk   (clk_logic),
        .rst_n (command_reset_n),
        .d     (request),
        .q     (request_sync)
    );

    assign command = request_sync ^ acknowledge;

    // The request registers and shadows are quiet while a command is open, so
    // they are sampled here without synchronisers (asynchronous paths in timing)
    always_ff @(posedge clk_logic or negedge command_reset_n) begin
        if (!command_reset_n) begin
            acknowledge <= 1'b0;
            snapshot    <= 8'd0;
            restart     <= 1'b0;
            clear_loss  <= 1'b0;
        end else begin
            restart    <= 1'b0;
            clear_loss <= 1'b0;

            if (command) begin
                acknowledge <= request_sync;

                // Snapshot the addressed register
                case (request_addr)
                    ADDR_STATUS: snapshot <= status;
                    ADDR_COARSE: snapshot <= {3'd0, coarse};
                    ADDR_FINE:   snapshot <= {1'b0, fine};
                    ADDR_STEP:   snapshot <= {1'b0, step};
                    default:     snapshot <= 8'd0;
                endcase

                if (request_write && request_addr == ADDR_CONTROL) restart <= request_data[0];
                clear_loss <= request_clear;
            end
        end
    end

    // Commit CONTROL and both OVERRIDE codes in one cycle. rst_n clears them
    // at once, while the handshake above runs on until the port stops
    always_ff @(posedge clk_logic or negedge control_reset_n) begin
        if (!control_reset_n) begin
            freeze          <= 1'b0;
            override_en     <= 1'b0;
            override_coarse <= 5'd0;
            override_fine   <= 7'd0;
        end else if (command && request_write && request_addr == ADDR_CONTROL) begin
            freeze          <= request_data[1];
            override_en     <= request_data[2];
            override_coarse <= shadow_coarse;
            override_fine   <= shadow_fine;
        end
    end

    // Watch clk_logic from pclk by a ping that clk_logic echoes. A free-running
    // toggle would alias at some clock ratios (pclk at half clk_logic sees it still)
    outquad_sync u_ping_sync (
        .clk   (clk_logic),
        .rst_n (watchdog_reset_n),
        .d     (ping),
        .q     (ping_sync)
    );

    always_ff @(posedge clk_logic or negedge watchdog_reset_n) begin
        if (!watchdog_reset_n) echo <= 1'b0;
        else                   echo <= ping_sync;
    end

    outquad_sync u_echo_sync (
        .clk   (pclk),
        .rst_n (port_reset_n),
        .d     (echo),
        .q     (echo_sync)
    );

    always_ff @(posedge pclk or negedge port_reset_n) begin
        if (!port_reset_n) begin
            ping       <= 1'b0;
            idle_count <= '0;
            clock_dead <= 1'b0;
        end else if (echo_sync == ping) begin
            ping       <= ~ping;
            idle_count <= '0;
            clock_dead <= 1'b0;
        end else if (idle_count != DEAD_COUNT) begin
            idle_count <= idle_count + COUNT_BITS'(1);
        end else begin
            clock_dead <= 1'b1;
        end
    end

    outquad_sync u_acknowledge_sync (
        .clk   (pclk),
        .rst_n (port_reset_n),
        .d     (acknowledge),
        .q     (acknowledge_sync)
    );

    // See every logic reset on pclk, however short, by a flop that rst_n sets
    // and pclk clears. Its synchroniser has no reset, so that presetn cannot
    // hide a logic reset, and it reaches a known state from an unknown one
    // within two pclk edges of rst_n's release
    always_ff @(posedge pclk or negedge logic_reset_n) begin
        if (!logic_reset_n) reset_stretch <= 1'b1;
        else                reset_stretch <= 1'b0;
    end

    outquad_sync u_reset_sync (
        .clk   (pclk),
        .rst_n (1'b1),
        .d     (reset_stretch),
        .q     (logic_reset)
    );

    always_ff @(posedge pclk or negedge port_reset_n) begin
        if (!port_reset_n) logic_reset_seen <= 1'b0;
        else               logic_reset_seen <= logic_reset;
    end

    // Stop the port for a clock stop or a logic reset
    assign stopped      = clock_dead || logic_reset;
    assign port_stopped = stopped;
    assign reset_start  = logic_reset && !logic_reset_seen;

    assign access       = psel && penable && !pready;
    assign link_idle    = (request == acknowledge_sync);
    assign issue        = access && !stopped && !busy && !restore && link_idle;
    assign dead_access  = access && stopped && !busy;

    // A write that lands while stopped, including one cut short as the port
    // stops, is held in the shadows and restored before the loop runs again
    assign shadow_write = pwrite && (issue || dead_access || (reset_start && busy));
    assign held_write   = stopped && shadow_write
                          && (paddr == ADDR_CONTROL || paddr == ADDR_OVERRIDE_COARSE
                              || paddr == ADDR_OVERRIDE_FINE);

    // Keep written values on pclk, cleared when the port sees a logic reset
    always_ff @(posedge pclk or negedge port_reset_n) begin
        if (!port_reset_n) begin
            shadow_coarse   <= 5'd0;
            shadow_fine     <= 7'd0;
            shadow_freeze   <= 1'b0;
            shadow_override <= 1'b0;
        end else begin
            if (reset_start) begin
                shadow_coarse   <= 5'd0;
                shadow_fine     <= 7'd0;
                shadow_freeze   <= 1'b0;
                shadow_override <= 1'b0;
            end
            if (shadow_write) begin
                case (paddr)
                    ADDR_CONTROL:         {shadow_override, shadow_freeze} <= pwdata[2:1];
                    ADDR_OVERRIDE_COARSE: shadow_coarse <= pwdata[4:0];
                    ADDR_OVERRIDE_FINE:   shadow_fine   <= pwdata[6:0];
                    default:              ;
                endcase
            end
        end
    end

    // Read data from the snapshot, or while stopped from the loop's reset state
    // and the shadows. The loop may already run in the last cycles of a logic
    // reset's hold, so it is never sampled from pclk
    always_comb begin
        case (read_addr)
            ADDR_STATUS:          live_data = snapshot | {6'd0, clock_lost, 1'b0};
            ADDR_COARSE,
            ADDR_FINE,
            ADDR_STEP:            live_data = snapshot;
            ADDR_CONTROL:         live_data = {5'd0, shadow_override, shadow_freeze, 1'b0};
            ADDR_OVERRIDE_COARSE: live_data = {3'd0, shadow_coarse};
            ADDR_OVERRIDE_FINE:   live_data = {1'b0, shadow_fine};
            default:              live_data = 8'd0;
        endcase
    end

    always_comb begin
        case (paddr)
            ADDR_STATUS:          dead_data = {6'd0, clock_dead, 1'b0};
            ADDR_COARSE:          dead_data = 8'd0;
            ADDR_FINE:            dead_data = 8'd0;
            ADDR_STEP:            dead_data = {1'b0, RESET_STEP};
            ADDR_CONTROL:         dead_data = {5'd0, shadow_override, shadow_freeze, 1'b0};
            ADDR_OVERRIDE_COARSE: dead_data = {3'd0, shadow_coarse};
            ADDR_OVERRIDE_FINE:   dead_data = {1'b0, shadow_fine};
            default:              dead_data = 8'd0;
        endcase
    end

    // Run each access as one handshake. While the port is stopped an access
    // completes at once, and a write goes to the shadows alone. When the port
    // starts again, one CONTROL command restores the shadows before any other
    // access, and the loop stays in reset until it is acknowledged. A logic
    // reset with no held write needs no restore, since rst_n has cleared both sides
    always_ff @(posedge pclk or negedge port_reset_n) begin
        if (!port_reset_n) begin
            request         <= 1'b0;
            request_addr    <= ADDR_STATUS;
            request_write   <= 1'b0;
            request_data    <= 3'd0;
            request_clear   <= 1'b0;
            read_addr       <= ADDR_STATUS;
            clock_lost      <= 1'b0;
            restore         <= 1'b0;
            restoring       <= 1'b0;
            loop_hold       <= 1'b0;
            busy            <= 1'b0;
            pready          <= 1'b0;
            prdata          <= 8'd0;
        end else begin
            pready <= 1'b0;

            if (restoring && link_idle) begin
                restoring <= 1'b0;
                loop_hold <= 1'b0;
            end

            if (stopped) begin
                if (reset_start) clock_lost <= 1'b0;
                if (clock_dead || held_write || restoring) begin
                    restore   <= 1'b1;
                    loop_hold <= 1'b1;
                end
                if (clock_dead) clock_lost <= 1'b1;
                restoring <= 1'b0;

                // Match the acknowledge, which a stopped port holds in reset
                request <= 1'b0;

                // The master holds paddr until pready, so a cut-short access
                // answers for the register it addressed
                if (busy || dead_access) begin
                    busy   <= 1'b0;
                    pready <= 1'b1;
                    prdata <= pwrite ? 8'd0 : dead_data;
                end
            end else if (busy) begin
                if (link_idle) begin
                    busy   <= 1'b0;
                    pready <= 1'b1;
                    prdata <= live_data;
                end
            end else if (restore && link_idle) begin
                request       <= ~request;
                request_addr  <= ADDR_CONTROL;
                request_write <= 1'b1;
                request_data  <= {shadow_override, shadow_freeze, 1'b0};
                request_clear <= 1'b0;
                restore       <= 1'b0;
                restoring     <= 1'b1;
            end else if (issue) begin
                request       <= ~request;
                request_addr  <= paddr;
                read_addr     <= paddr;
                request_write <= pwrite;
                request_data  <= pwdata[2:0];
                request_clear <= pwrite && paddr == ADDR_STATUS && pwdata[1];
                busy          <= 1'b1;
                if (pwrite && paddr == ADDR_STATUS && pwdata[1]) clock_lost <= 1'b0;
            end
        end
    end

endmodule
