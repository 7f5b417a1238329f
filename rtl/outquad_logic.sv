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

    logic       loop_request_n;
    logic       command_request_n;
    logic       control_request_n;
    logic [1:0] port_reset_chain;
    logic [1:0] watchdog_reset_chain;
    logic [1:0] command_reset_chain;
    logic [1:0] control_reset_chain;
    logic [1:0] loop_reset_chain;

    logic       restart;
    logic       freeze;
    logic       override_en;
    logic [4:0] override_coarse;
    logic [6:0] override_fine;
    logic       clear_loss;
    logic       clock_dead;
    logic       port_stopped;
    logic       loop_hold;

    logic [6:0] step;
    logic       loop_lock;
    logic       loss;
    logic       end_stop;
    logic       cal_failed;
    logic       cal_skipped;
    logic [2:0] state;

    // Reset requests. presetn alone resets the register port. rst_n resets the
    // loop at once and the registers in force, and the port then holds its
    // accesses as in a clock stop, which also holds the command handshake in
    // reset. The loop stays in reset until held writes have been restored
    assign loop_request_n    = rst_n & ~loop_hold;
    assign command_request_n = presetn & ~port_stopped;
    assign control_request_n = command_request_n & rst_n;

    // Release the register port on pclk
    always_ff @(posedge pclk or negedge presetn) begin
        if (!presetn) port_reset_chain <= 2'b00;
        else          port_reset_chain <= {port_reset_chain[0], 1'b1};
    end

    // Release the clk_logic side in four groups. The watchdog echo must not
    // wait for the port to leave its hold, since a clock stop ends only on its echo
    always_ff @(posedge clk_logic or negedge presetn) begin
        if (!presetn) watchdog_reset_chain <= 2'b00;
        else          watchdog_reset_chain <= {watchdog_reset_chain[0], 1'b1};
    end

    always_ff @(posedge clk_logic or negedge command_request_n) begin
        if (!command_request_n) command_reset_chain <= 2'b00;
        else                    command_reset_chain <= {command_reset_chain[0], 1'b1};
    end

    always_ff @(posedge clk_logic or negedge control_request_n) begin
        if (!control_request_n) control_reset_chain <= 2'b00;
        else                    control_reset_chain <= {control_reset_chain[0], 1'b1};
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
        .control_reset_n  (control_reset_chain[1]),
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
        .port_stopped     (port_stopped),
        .loop_hold        (loop_hold),
        .pclk             (pclk),
        .port_reset_n     (port_reset_chain[1]),
        .logic_reset_n    (rst_n),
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
