// Loop bench preset wrapper
//
// The loop starts in tracking with its step calibration done, so carries are
// enabled with STEP = PRESET_STEP and no calibration move follows. It starts at
// 4 LSB a decision, with lock low and the codes at PRESET_COARSE and PRESET_FINE.
// The preset holds from time 0 through the first rising edge of clk_logic and is
// released at the falling edge after it, so the first decision acted on is the
// one that saw the preset codes.
//
// Forced registers:
//   u_logic.loop_reset_chain       held at 00 (internal resets asserted) so that
//   u_logic.command_reset_chain    every other clk_logic register takes its reset
//   u_logic.control_reset_chain    value at the first edge, then set to 11 and released
//   u_logic.watchdog_reset_chain
//   u_logic.u_loop.state           TRACK (tracking after calibration)
//   u_logic.u_loop.coarse          PRESET_COARSE
//   u_logic.u_loop.fine            PRESET_FINE
//   u_logic.u_loop.step            PRESET_STEP
//   u_logic.u_loop.class_steps     PRESET_STEP in each of its five 7-bit fields (carries up)
//   u_logic.u_loop.down_steps      PRESET_STEP in each of its five 7-bit fields (carries down)
//   u_logic.u_loop.class_known     all ones (every carry is taken as measured, so it
//                                  keeps the tracking gear and lock)
//   u_logic.u_loop.lock            0
//   u_logic.u_regs.request         0 (no register command, since pclk never runs)
//   u_logic.u_regs.clock_dead      0 (the clk_logic watchdog runs on pclk, which is tied low)
//   u_logic.u_regs.loop_hold       0 (the loop's hold after a clock stop, also on pclk)
//   u_logic.u_regs.u_reset_sync.q  0 (the port's view of rst_n, also on pclk)
// A released register keeps its forced value until its next assignment, and the
// four pclk registers are never assigned again.

`timescale 1ps / 1ps

module loop_wrapper #(
    parameter int PRESET_COARSE = 0,
    parameter int PRESET_FINE   = 64,
    parameter int PRESET_STEP   = 33
) (
    input  wire       clk_logic,
    input  wire       pd_late,
    output wire [4:0] coarse,
    output wire [6:0] fine,
    output wire       lock
);

    localparam logic [2:0] TRACK = 3'd4;

    // Hold the last known input levels through the bridges' unknown band, where
    // 0-x-1 would count as two rising edges and step the loop twice
    logic clk_level  = 1'b0;
    logic late_level = 1'b0;

    always @(clk_logic) if (clk_logic === 1'b0 || clk_logic === 1'b1) clk_level = clk_logic;
    always @(pd_late)   if (pd_late === 1'b0 || pd_late === 1'b1) late_level = pd_late;

    outquad_logic u_logic (
        .clk_logic (clk_level),
        .rst_n     (1'b1),
        .pd_late   (late_level),
        .coarse    (coarse),
        .fine      (fine),
        .lock      (lock),
        .pclk      (1'b0),
        .presetn   (1'b1),
        .psel      (1'b0),
        .penable   (1'b0),
        .pwrite    (1'b0),
        .paddr     (3'd0),
        .pwdata    (8'd0),
        .prdata    (),
        .pready    ()
    );

    // Preset, then hand the registers back to the logic
    initial begin
        force u_logic.loop_reset_chain       = 2'b00;
        force u_logic.command_reset_chain    = 2'b00;
        force u_logic.control_reset_chain    = 2'b00;
        force u_logic.watchdog_reset_chain   = 2'b00;
        force u_logic.u_loop.state           = TRACK;
        force u_logic.u_loop.coarse          = 5'(PRESET_COARSE);
        force u_logic.u_loop.fine            = 7'(PRESET_FINE);
        force u_logic.u_loop.step            = 7'(PRESET_STEP);
        force u_logic.u_loop.class_steps     = {5{7'(PRESET_STEP)}};
        force u_logic.u_loop.down_steps      = {5{7'(PRESET_STEP)}};
        force u_logic.u_loop.class_known     = 5'b11111;
        force u_logic.u_loop.lock            = 1'b0;
        force u_logic.u_regs.request         = 1'b0;
        force u_logic.u_regs.clock_dead      = 1'b0;
        force u_logic.u_regs.loop_hold       = 1'b0;
        force u_logic.u_regs.u_reset_sync.q  = 1'b0;

        @(posedge clk_level);
        @(negedge clk_level);

        force u_logic.loop_reset_chain     = 2'b11;
        force u_logic.command_reset_chain  = 2'b11;
        force u_logic.control_reset_chain  = 2'b11;
        force u_logic.watchdog_reset_chain = 2'b11;
        release u_logic.loop_reset_chain;
        release u_logic.command_reset_chain;
        release u_logic.control_reset_chain;
        release u_logic.watchdog_reset_chain;
        release u_logic.u_loop.state;
        release u_logic.u_loop.coarse;
        release u_logic.u_loop.fine;
        release u_logic.u_loop.step;
        release u_logic.u_loop.class_steps;
        release u_logic.u_loop.down_steps;
        release u_logic.u_loop.class_known;
        release u_logic.u_loop.lock;
        release u_logic.u_regs.request;
        release u_logic.u_regs.clock_dead;
        release u_logic.u_regs.loop_hold;
        release u_logic.u_regs.u_reset_sync.q;
    end

endmodule
