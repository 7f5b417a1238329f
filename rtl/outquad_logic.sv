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

    logic       port_request_n;
    logic       loop_request_n;
    logic       command_request_n;
    logic [1:0] port_reset_chain;
    logic [1:0] watchdog_reset_chain;
    logic [1:0] command_reset_chain;
    logic [1:0] loop_reset_chain;

    logic       restart;
    logic       freeze;
    logic       override_en;
    logic [4:0] override_coarse;
    logic [6:0] override_fine;
    logic       clear_loss;
    logic       clock_dead;
    logic       loop_hold;

    logic [6:0] step;
    logic       loop_lock;
    logic       loss;
    logic       end_stop;
    logic       cal_failed;
    logic       cal_skipped;
    logic [2:0] state;

    // Reset requests. rst_n clears both domains. A stopped clk_logic holds its
    // side of the handshake in reset until the clock returns, and the loop until
    // the register values in force have been restored
    assign port_request_n    = rst_n & presetn;
    assign loop_request_n    = rst_n & ~loop_hold;
    assign command_request_n = port_request_n & ~clock_dead;

    // Release the register port on pclk
    always_ff @(posedge pclk or negedge port_request_n) begin
        if (!port_request_n) port_reset_chain <= 2'b00;
        else                 port_reset_chain <= {port_reset_chain[0], 1'b1};
    end

    // Release the clk_logic side in three groups. The watchdog echo must not
    // wait for clock_dead to clear, since clock_dead clears only on its echo
    always_ff @(posedge clk_logic or negedge port_request_n) begin
        if (!port_request_n) watchdog_reset_chain <= 2'b00;
        else                 watchdog_reset_chain <= {watchdog_reset_chain[0], 1'b1};
    end

    always_ff @(posedge clk_logic or negedge command_request_n) begin
        if (!command_request_n) command_reset_chain <= 2'b00;
        else                    command_reset_chain <= {command_reset_chain[0], 1'b1};
    end

    always_ff @(posedge clk_logic or negedge loop_request_n) begin
        if (!loop_request_n) loop_reset_chain <= 2'b00;
        else                 loop_reset_chain <= {loop_reset_chain[0], 1'b1};
    end

    outquad_loop u_loop (
        .clk             (clk_logic),
        .rst_n           (loop_reset_chain[1]),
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
        .clk_logic        (clk_logic),
        .command_reset_n  (command_reset_chain[1]),
        .watchdog_reset_n (watchdog_reset_chain[1]),
        .status           ({state, cal_skipped, cal_failed, end_stop, loss, loop_lock}),
        .coarse           (coarse),
        .fine             (fine),
        .step             (step),
        .restart          (restart),
        .freeze           (freeze),
        .override_en      (override_en),
        .override_coarse  (override_coarse),
        .override_fine    (override_fine),
        .clear_loss       (clear_loss),
        .clock_dead       (clock_dead),
        .loop_hold        (loop_hold),
        .pclk             (pclk),
        .port_reset_n     (port_reset_chain[1]),
        .psel             (psel),
        .penable          (penable),
        .pwrite           (pwrite),
        .paddr            (paddr),
        .pwdata           (pwdata),
        .prdata           (prdata),
        .pready           (pready)
    );

    // Drop lock at once when clk_logic stops, since the loop can no longer clear it
    assign lock = loop_lock & ~clock_dead;

endmodule
