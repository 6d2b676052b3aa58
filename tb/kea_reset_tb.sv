// ----------------------------------------------------------------------------
// kea_reset_tb.sv   unknown controller outputs after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module kea_reset_tb;

    localparam real PERIOD = 1000.0;

    logic        CLK = 1'b0;
    logic        TM;
    logic        START = 1'b0;
    wire  [3:0]  A;
    wire  [15:0] D;
    wire         WE;
    wire         DONE;
    wire         FAIL;
    wire  [3:0]  FAIL_ADDR;

    // Q stays unknown throughout, as it is before the first read.
    kea_march controller (
        .CLK(CLK), .TM(TM), .START(START), .Q(16'hxxxx),
        .A(A), .D(D), .WE(WE), .DONE(DONE), .FAIL(FAIL), .FAIL_ADDR(FAIL_ADDR)
    );

    // ========================================================================
    // Unknown bits
    // ========================================================================
    wire  [26:0] outputs = {A, D, WE, DONE, FAIL, FAIL_ADDR};
    logic [26:0] unknown = '0;

    task automatic sample;
        for (int i = 0; i < 27; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
    endtask

    task automatic cycles(input int count);
        repeat (count) begin
            CLK = 1'b1;
            #100 sample();
            #(PERIOD / 2 - 100);
            CLK = 1'b0;
            #100 sample();
            #(PERIOD / 2 - 100);
        end
    endtask

    // ========================================================================
    // Sequence
    // ========================================================================
    initial begin
        // TM driven low from power-up with the clock stopped
        #10 TM = 1'b0;
        #100 sample();

        // clock running in reset
        cycles(3);

        // reset released, no START
        CLK = 1'b1;
        #50 TM = 1'b1;
        #(PERIOD / 2 - 50);
        CLK = 1'b0;
        #(PERIOD / 2);
        cycles(4);

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
