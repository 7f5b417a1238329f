// Loop bench preset wrapper
//
// The loop starts in tracking before calibration (carries held off), at 4 LSB a
// decision, with the codes at PRESET_COARSE and PRESET_FINE. The preset holds from
// time 0 through the first rising edge of clk_logic and is released at the falling
// edge after it, so the first decision acted on is the one that saw the preset codes.
//
// Forced registers:
//   u_logic.reset_chain      held at 00 (internal reset asserted) so that every other
//                            clk_logic register takes its reset value at the first edge,
//                            then set to 11 and released
//   u_logic.u_loop.state     ACQUIRE (tracking before calibration)
//   u_logic.u_loop.coarse    PRESET_COARSE
//   u_logic.u_loop.fine      PRESET_FINE
//   u_logic.u_loop.lock      0
//   u_logic.u_regs.request   0 (no register command, since pclk never runs)
//   u_logic.u_regs.clock_dead 0 (the clk_logic watchdog runs on pclk, which is tied low)
// A released register keeps its forced value until its next assignment, and the
// two pclk registers are never assigned again.

`timescale 1ps / 1ps

module loop_wrapper #(
    parameter int PRESET_COARSE = 0,
    parameter int PRESET_FINE   = 64
) (
    input  wire       clk_logic,
    input  wire       pd_late,
    output wire [4:0] coarse,
    output wire [6:0] fine,
    output wire       lock
);

    localparam logic [2:0] ACQUIRE = 3'd2;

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
        force u_logic.reset_chain       = 2'b00;
        force u_logic.u_loop.state      = ACQUIRE;
        force u_logic.u_loop.coarse     = 5'(PRESET_COARSE);
        force u_logic.u_loop.fine       = 7'(PRESET_FINE);
        force u_logic.u_loop.lock       = 1'b0;
        force u_logic.u_regs.request    = 1'b0;
        force u_logic.u_regs.clock_dead = 1'b0;

        @(posedge clk_level);
        @(negedge clk_level);

        force u_logic.reset_chain = 2'b11;
        release u_logic.reset_chain;
        release u_logic.u_loop.state;
        release u_logic.u_loop.coarse;
        release u_logic.u_loop.fine;
        release u_logic.u_loop.lock;
        release u_logic.u_regs.request;
        release u_logic.u_regs.clock_dead;
    end

endmodule
