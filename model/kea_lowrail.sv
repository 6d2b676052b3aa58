// ----------------------------------------------------------------------------
// kea_lowrail.sv   real-number behavioural model of the macro
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Every block figure is a parameter without a default, so each testbench
// names the values it uses. Times are in ns, capacitances in fF, currents in
// nA and swings in V.
module kea_lowrail #(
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
    parameter real V_RETENTION
) (
    input  real         VDDA,
    input  logic        CLK,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        WE,
    output logic [15:0] Q
);

    // ========================================================================
    // Read timing
    // ========================================================================
    // RWL crosses VDDA/2 T_DECODE after the edge, and the replica column
    // starts to draw its current T_START later, once RWL has settled and
    // FOOT has fallen. The replica bitline then falls by its trip swing at
    // the replica current, the sense enable and comparators take T_SENSE
    // from the trip and the shifters T_SHIFT. A 3-sigma weak cell starts
    // with the replica and must develop the sense swing on its own bitline
    // within the replica's discharge. A fF times V over nA is a us, hence
    // the factor 1000.
    localparam real T_DISCHARGE  = 1000.0 * C_REPLICA * V_TRIP / I_REPLICA;
    localparam real T_REPLICA    = T_START + T_DISCHARGE;
    localparam real T_DEVELOP    = 1000.0 * C_RBL * V_SENSE / I_WEAK;
    localparam real T_ACCESS     = T_DECODE + T_REPLICA + T_SENSE + T_SHIFT;
    localparam real SENSE_MARGIN = T_DISCHARGE / T_DEVELOP;

    logic [15:0] storage [0:15];
    logic [3:0]  address;
    logic [15:0] data;
    logic        write;

    // ========================================================================
    // Input registers
    // ========================================================================
    always @(posedge CLK) begin
        address <= A;
        data    <= D;
        write   <= WE;
    end

    // ========================================================================
    // Access
    // ========================================================================
    // The row is selected T_DECODE after the edge. A read then waits for the
    // replica column, the sense amplifiers and the level shifters before Q
    // moves, and Q holds its word until the next read.
    always @(posedge CLK) begin : access
        logic [15:0] word;

        #(T_DECODE);
        if (write) begin
            storage[address] = data;
        end else begin
            word = storage[address];
            #(T_REPLICA + T_SENSE + T_SHIFT);
            Q = word;
        end
    end

    // ========================================================================
    // Retention
    // ========================================================================
    // Below the retention voltage every cell may settle either way.
    always @(VDDA)
        if (VDDA < V_RETENTION)
            for (int i = 0; i < 16; i++)
                storage[i] = 'x;

endmodule
