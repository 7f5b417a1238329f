// Outquad loop logic

module outquad_logic #(
    parameter int DEAD_CYCLES = 64
) (
    input  logic       clk_logic,
    input  logic       rst_n,
    input  logic       pd_late,
    output logic [4:0] coarse,
    output logic [6:0] fine,
    output logic       lock,

    input  logic       pclk,
    input  logic       presetn,
    input  logic       psel,
    input  logic       penable,
    input  logic       pwrite,
    input  logic [2:0] paddr,
    input  logic [7:0] pwdata,
    output logic [7:0] prdata,
    output logic       pready
);

    logic [1:0] reset_chain;
    logic       reset_n;

    logic       restart;
    logic       freeze;
    logic       override_en;
    logic [4:0] override_coarse;
    logic [6:0] override_fine;
    logic       clear_loss;
    logic       clock_dead;

    logic [6:0] step;
    logic       loop_lock;
    logic       loss;
    logic       end_stop;
    logic       cal_failed;
    logic       cal_skipped;
    logic [2:0] state;

    // Release reset on clk_logic
    always_ff @(posedge clk_logic or negedge rst_n) begin
        if (!rst_n) reset_chain <= 2'b00;
        else        reset_chain <= {reset_chain[0], 1'b1};
    end

    assign reset_n = reset_chain[1];

    outquad_loop u_loop (
        .clk             (clk_logic),
        .rst_n           (reset_n),
        .pd_late         (pd_late),
        .restart         (restart),
        .freeze          (freeze),
        .override_en     (override_en),
        .override_coarse (override_coarse),
        .override_fine   (override_fine),
        .clear_loss      (clear_loss),
        .coarse          (coarse),
        .fine            (fine),
        .step            (step),
        .lock            (loop_lock),
        .loss            (loss),
        .end_stop        (end_stop),
        .cal_failed      (cal_failed),
        .cal_skipped     (cal_skipped),
        .state           (state)
    );

    outquad_regs #(
        .DEAD_CYCLES (DEAD_CYCLES)
    ) u_regs (
        .clk_logic       (clk_logic),
        .reset_n         (reset_n),
        .status          ({state, cal_skipped, cal_failed, end_stop, loss, loop_lock}),
        .coarse          (coarse),
        .fine            (fine),
        .step            (step),
        .restart         (restart),
        .freeze          (freeze),
        .override_en     (override_en),
        .override_coarse (override_coarse),
        .override_fine   (override_fine),
        .clear_loss      (clear_loss),
        .clock_dead      (clock_dead),
        .pclk            (pclk),
        .presetn         (presetn),
        .psel            (psel),
        .penable         (penable),
        .pwrite          (pwrite),
        .paddr           (paddr),
        .pwdata          (pwdata),
        .prdata          (prdata),
        .pready          (pready)
    );

    // Drop lock at once when clk_logic stops, since the loop can no longer clear it
    assign lock = loop_lock & ~clock_dead;

endmodule
