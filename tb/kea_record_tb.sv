// ----------------------------------------------------------------------------
// kea_record_tb.sv   full March C- on the model at one supply
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The block figures have no default: scripts/model_records.tcl gives each one
// with -P from the model bench's block runs at the corner and supply.
module kea_record_tb #(
    parameter real T_DECODE,
    parameter real T_START,
    parameter real C_REPLICA,
    parameter real V_TRIP,
    parameter real I_REPLICA,
    parameter real T_SENSE,
    parameter real T_SHIFT,
    parameter real C_RBL,
    parameter real V_SENSE,
    parameter real I_WEAK,
    parameter real SUPPLY,
    parameter real PERIOD,
    parameter real V_RETENTION
);

    localparam int STOP_1 = 17;
    localparam int STOP_2 = 33;
    localparam int LAST   = 753;

    // ========================================================================
    // Controller and memory
    // ========================================================================
    logic        CLK   = 1'b0;
    logic        TM;
    logic        START = 1'b0;
    real         VDDA  = 0.0;
    wire  [3:0]  A;
    wire  [15:0] D;
    wire         WE;
    wire  [15:0] Q;
    wire         DONE;
    wire         FAIL;
    wire  [3:0]  FAIL_ADDR;

    kea_march controller (
        .CLK(CLK), .TM(TM), .START(START), .Q(Q),
        .A(A), .D(D), .WE(WE), .DONE(DONE), .FAIL(FAIL), .FAIL_ADDR(FAIL_ADDR)
    );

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
        .V_RETENTION (V_RETENTION)
    ) memory (
        .VDDA(VDDA), .CLK(CLK), .A(A), .D(D), .WE(WE), .Q(Q)
    );

    // ========================================================================
    // Clock and strobes
    // ========================================================================
    int edges = 0;

    // The controller's compare cannot see a word lost to X, so every read
    // after the first element is checked here at the edge after its capture.
    // The memory's own registers still hold that capture at the edge.
    int   unknown_reads = 0;
    logic counting      = 1'b0;

    always @(posedge CLK)
        if (counting && memory.write === 1'b0 && $isunknown(Q)) unknown_reads++;

    task automatic cycle;
        CLK = 1'b1;
        edges++;
        #(PERIOD / 2);
        CLK = 1'b0;
        #(PERIOD / 2);
    endtask

    // START rises after a rising edge and is sampled at the falling edge
    task automatic run_segment(input int length);
        for (int k = 0; k < 3; k++) cycle();
        CLK = 1'b1;
        edges++;
        #50 START = 1'b1;
        #(PERIOD / 2 - 50);
        CLK = 1'b0;
        #(PERIOD / 2);
        fork
            begin #50 START = 1'b0; end
            cycle();
        join
        for (int k = 1; k < length; k++) cycle();
    endtask

    // stopped clock, VDDA down to 0.4 V and back
    task automatic retain;
        #2000;
        for (real v = SUPPLY; v > 0.41; v -= 0.02) begin VDDA = v; #100; end
        VDDA = 0.4;
        #5000;
        for (real v = 0.4; v < SUPPLY - 0.01; v += 0.02) begin VDDA = v; #100; end
        VDDA = SUPPLY;
        #2000;
    endtask

    // ========================================================================
    // Run
    // ========================================================================
    // TM falls from unknown, so the asynchronous reset sees an edge
    initial begin
        TM = 1'b0;
        #1000;
        VDDA = SUPPLY;
        for (int k = 0; k < 3; k++) cycle();
        TM = 1'b1;
        #PERIOD;

        run_segment(STOP_1);
        counting = 1'b1;
        retain();
        run_segment(STOP_2);
        retain();
        run_segment(LAST + 3);

        $display("t_access_ns = %.4f", memory.T_ACCESS);
        $display("margin_ratio = %.4f", memory.SENSE_MARGIN);
        $display("edges = %0d", edges);
        $display("done = %0d", DONE === 1'b1);
        $display("fail = %0d", FAIL !== 1'b0);
        $display("fail_addr = %0d", FAIL_ADDR);
        $display("unknown_reads = %0d", unknown_reads);
        $finish;
    end

endmodule
