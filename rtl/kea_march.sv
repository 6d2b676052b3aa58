// ----------------------------------------------------------------------------
// kea_march.sv   March C- test controller of the macro
// ----------------------------------------------------------------------------
module kea_march (
    input  logic        CLK,
    input  logic        TM,
    input  logic        START,
    input  logic [15:0] Q,
    output logic [3:0]  A,
    output logic [15:0] D,
    output logic        WE,
    output logic        DONE,
    output logic        FAIL,
    output logic [3:0]  FAIL_ADDR
);

    // ========================================================================
    // Clock gate
    // ========================================================================
    // The enable latch is open while CLK is low, so TM can only open the gate
    // between edges and the gated clock never carries a short pulse. The
    // launch registers take the inverted output of the same gate.
    logic enable_latched;
    logic clock;
    logic clock_inverted;

    always_latch
        if (!CLK) enable_latched = TM;

    assign clock          = CLK & enable_latched;
    assign clock_inverted = !(CLK && enable_latched);

    // ========================================================================
    // Sequencer, launched on the falling edge
    // ========================================================================
    // Elements: 0 up(w0), 1 up(r0,w1), 2 up(r1,w0), 3 down(r0,w1),
    // 4 down(r1,w0), 5 up(r0). The whole March C- runs once for each word
    // background, and the pauses follow elements 0 and 1 of the first.
    localparam logic [1:0] IDLE   = 2'd0;
    localparam logic [1:0] RUN    = 2'd1;
    localparam logic [1:0] PAUSE  = 2'd2;
    localparam logic [1:0] FINISH = 2'd3;

    localparam logic [2:0] LAST_BACKGROUND = 3'd4;

    logic [1:0] phase;
    logic [2:0] background;
    logic [2:0] element;
    logic [3:0] address;
    logic       second;
    logic       start_seen;
    logic       resume;

    logic [1:0] phase_next;
    logic [2:0] background_next;
    logic [2:0] element_next;
    logic [3:0] address_next;
    logic       second_next;

    // element properties
    function automatic logic two_ops(input logic [2:0] e);
        return e >= 3'd1 && e <= 3'd4;
    endfunction

    function automatic logic downward(input logic [2:0] e);
        return e == 3'd3 || e == 3'd4;
    endfunction

    function automatic logic is_read(input logic [2:0] e, input logic s);
        return (two_ops(e) && !s) || e == 3'd5;
    endfunction

    // polarity of the access: 0 for the background, 1 for its complement
    function automatic logic value(input logic [2:0] e, input logic s);
        case (e)
            3'd1, 3'd3: return s;
            3'd2, 3'd4: return !s;
            default:    return 1'b0;
        endcase
    endfunction

    // solid, then bit periods of 2, 4, 8 and 16
    function automatic logic [15:0] pattern(input logic [2:0] b);
        case (b)
            3'd1:    return 16'h5555;
            3'd2:    return 16'h3333;
            3'd3:    return 16'h0f0f;
            3'd4:    return 16'h00ff;
            default: return 16'h0000;
        endcase
    endfunction

    assign resume = START && !start_seen;

    // next access
    always_comb begin
        phase_next      = phase;
        background_next = background;
        element_next    = element;
        address_next    = address;
        second_next     = 1'b0;

        case (phase)
            IDLE, PAUSE:
                if (resume) begin
                    phase_next   = RUN;
                    address_next = downward(element) ? 4'd15 : 4'd0;
                end

            RUN:
                if (two_ops(element) && !second) begin
                    second_next = 1'b1;
                end else if (address != (downward(element) ? 4'd0 : 4'd15)) begin
                    address_next = downward(element) ? address - 4'd1 : address + 4'd1;
                end else begin
                    if (element != 3'd5) begin
                        element_next = element + 3'd1;
                    end else begin
                        element_next    = 3'd0;
                        background_next = background + 3'd1;
                        if (background == LAST_BACKGROUND) begin
                            background_next = 3'd0;
                            phase_next      = FINISH;
                        end
                    end
                    address_next = downward(element_next) ? 4'd15 : 4'd0;
                    if (background == 3'd0 && element <= 3'd1)
                        phase_next = PAUSE;
                end

            default: ;
        endcase
    end

    // launch registers
    logic check;
    logic last;

    always_ff @(posedge clock_inverted or negedge TM)
        if (!TM) begin
            phase      <= IDLE;
            background <= 3'd0;
            element    <= 3'd0;
            address    <= 4'd0;
            second     <= 1'b0;
            start_seen <= 1'b0;
            A          <= 4'd0;
            D          <= 16'h0000;
            WE         <= 1'b0;
            check      <= 1'b0;
            last       <= 1'b0;
        end else begin
            phase      <= phase_next;
            background <= background_next;
            element    <= element_next;
            address    <= address_next;
            second     <= second_next;
            start_seen <= START;

            // Outside an element the pins carry an uncompared read, so the
            // write register in the array never holds a write across a pause.
            // On a read, D carries the expected word to the compare.
            if (phase_next == RUN) begin
                A     <= address_next;
                D     <= pattern(background_next) ^ {16{value(element_next, second_next)}};
                WE    <= !is_read(element_next, second_next);
                check <= is_read(element_next, second_next);
                last  <= background_next == LAST_BACKGROUND && element_next == 3'd5
                         && address_next == 4'd15;
            end else begin
                WE    <= 1'b0;
                check <= 1'b0;
                last  <= 1'b0;
            end
        end

    // ========================================================================
    // Compare, on the rising edge after capture
    // ========================================================================
    logic        stage_check;
    logic        stage_last;
    logic [3:0]  stage_address;
    logic [15:0] stage_data;

    // The case inequality makes an unknown Q bit a mismatch in simulation, a
    // word lost below the retention voltage among them. Synthesis maps it to
    // the same XOR compare as !=.
    always_ff @(posedge clock or negedge TM)
        if (!TM) begin
            stage_check   <= 1'b0;
            stage_last    <= 1'b0;
            stage_address <= 4'd0;
            stage_data    <= 16'h0000;
            DONE          <= 1'b0;
            FAIL          <= 1'b0;
            FAIL_ADDR     <= 4'd0;
        end else begin
            stage_check   <= check;
            stage_last    <= last;
            stage_address <= A;
            stage_data    <= D;

            if (stage_check && Q !== stage_data) begin
                FAIL <= 1'b1;
                if (!FAIL)
                    FAIL_ADDR <= stage_address;
            end
            if (stage_last)
                DONE <= 1'b1;
        end

endmodule
