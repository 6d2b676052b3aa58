// ----------------------------------------------------------------------------
// kea_model_tb.sv   model access time from block figures
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The block figures have no default: scripts/model_bench.tcl gives each one
// with -P from its simulations at the corner.
module kea_model_tb #(
    parameter real T_DECODE,
    parameter real T_START,
    parameter real C_REPLICA,
    parameter real V_TRIP,
    parameter real I_REPLICA,
    parameter real T_SENSE,
    parameter real T_SHIFT,
    parameter real C_RBL,
    parameter real V_SENSE,
    parameter real I_WEAK
);

    localparam real PERIOD = 1000.0;

    logic        CLK  = 1'b0;
    logic [3:0]  A    = 4'd0;
    logic [15:0] D    = 16'h0000;
    logic        WE   = 1'b0;
    real         VDDA = 0.6;
    wire  [15:0] Q;

    kea_lowrail #(
        .T_DECODE    (T_DECODE),
        .T_START     (T_START),
        .C_REPLICA   (C_REPLICA),
        .V_TRIP      (V_TRIP),
        .I_REPLICA   (I_REPLICA),
        .T_SENSE     (T_SENSE),
        .T_SHIFT     (T_SHIFT),
        .C_RBL       (C_RBL),
        .V_SENSE     (V_SENSE),
        .I_WEAK      (I_WEAK),
        .V_RETENTION (0.3)
    ) memory (
        .VDDA(VDDA), .CLK(CLK), .A(A), .D(D), .WE(WE), .Q(Q)
    );

    // ========================================================================
    // Clock to Q
    // ========================================================================
    realtime edge_time;
    realtime access = 0.0;
    int      changes = 0;

    always @(Q)
        if (!$isunknown(Q)) begin
            changes++;
            if ($realtime - edge_time > access) access = $realtime - edge_time;
        end

    // inputs launched on the falling edge, as the transistor benches do
    task automatic cycle(input logic write, input logic [3:0] address, input logic [15:0] data);
        WE = write;
        A  = address;
        D  = data;
        #(PERIOD / 2);
        CLK       = 1'b1;
        edge_time = $realtime;
        #(PERIOD / 2);
        CLK = 1'b0;
    endtask

    // ========================================================================
    // Writes, then alternate reads
    // ========================================================================
    // With +margin the delay terms are not simulated, and only the margin
    // figures are printed.
    initial begin
        if (!$test$plusargs("margin")) begin
            cycle(1'b1, 4'd0, 16'hFFFF);
            cycle(1'b1, 4'd15, 16'h0000);
            for (int k = 0; k < 2; k++) begin
                cycle(1'b0, 4'd0, 16'h0000);
                cycle(1'b0, 4'd15, 16'h0000);
            end
            if (changes < 4 || Q !== 16'h0000) begin
                $display("kea_model_tb: the model did not read back its words");
                $fatal(1);
            end
            $display("t_model_ns = %.4f", access);
        end
        $display("t_replica_ns = %.4f", memory.T_REPLICA);
        $display("t_discharge_ns = %.4f", memory.T_DISCHARGE);
        $display("t_develop_ns = %.4f", memory.T_DEVELOP);
        $display("margin_ratio = %.4f", memory.SENSE_MARGIN);
        $finish;
    end

endmodule
