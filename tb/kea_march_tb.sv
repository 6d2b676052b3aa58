// ----------------------------------------------------------------------------
// kea_march_tb.sv   self-checking March C- testbench around the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module kea_march_tb;

    localparam real PERIOD = 1000.0;
    localparam int  LAST   = 113;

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

    // These figures are a functional stand-in well inside the 1 us cycle
    // (a replica delay of 20 ns), not figures of the macro. The fault passes
    // below run 1 ns after each rising edge and rely on T_DECODE being longer
    // than that.
    kea_lowrail #(
        .T_DECODE    (10.0),
        .C_REPLICA   (100.0),
        .V_TRIP      (0.2),
        .I_REPLICA   (1000.0),
        .T_SENSE     (10.0),
        .T_SHIFT     (10.0),
        .C_RBL       (10.0),
        .V_SENSE     (0.2),
        .I_WEAK      (500.0),
        .V_RETENTION (0.3)
    ) memory (
        .VDDA(VDDA), .CLK(CLK), .A(A), .D(D), .WE(WE), .Q(Q)
    );

    // ========================================================================
    // Reference March C-
    // ========================================================================
    // Segment 1 is up(w0), segment 2 up(r0,w1), segment 3 the four elements
    // after the second pause. Entry k is captured at rising edge k.
    int   length    [1:3];
    int   ref_address [1:3][1:112];
    logic ref_write [1:3][1:112];
    logic ref_value [1:3][1:112];
    int   ref_element [1:3][1:112];

    task automatic add(input int segment, input int element, input int address,
                       input logic write, input logic value);
        length[segment]++;
        ref_address[segment][length[segment]] = address;
        ref_write[segment][length[segment]]   = write;
        ref_value[segment][length[segment]]   = value;
        ref_element[segment][length[segment]] = element;
    endtask

    initial begin
        for (int s = 1; s <= 3; s++) length[s] = 0;
        for (int a = 0; a < 16; a++) add(1, 0, a, 1, 0);
        for (int a = 0; a < 16; a++) begin add(2, 1, a, 0, 0); add(2, 1, a, 1, 1); end
        for (int a = 0; a < 16; a++) begin add(3, 2, a, 0, 1); add(3, 2, a, 1, 0); end
        for (int a = 15; a >= 0; a--) begin add(3, 3, a, 0, 0); add(3, 3, a, 1, 1); end
        for (int a = 15; a >= 0; a--) begin add(3, 4, a, 0, 1); add(3, 4, a, 1, 0); end
        for (int a = 0; a < 16; a++) add(3, 5, a, 0, 0);
    end

    // compare edge of the read of a word in an element
    function automatic int read_edge(input int segment, input int element, input int address);
        for (int k = 1; k <= length[segment]; k++)
            if (ref_element[segment][k] == element && ref_address[segment][k] == address
                && !ref_write[segment][k])
                return k + 1;
        return -1;
    endfunction

    // ========================================================================
    // Checks
    // ========================================================================
    int    failures = 0;
    int    edge_words [2] = '{0, 15};
    string run_name;

    task automatic check(input logic ok, input string what);
        if (ok !== 1'b1) begin
            failures++;
            $display("check failed in %s: %s", run_name, what);
        end
    endtask

    // ========================================================================
    // Fault layer
    // ========================================================================
    localparam int NONE = 0, STUCK0 = 1, STUCK1 = 2, RISE = 3, FALL = 4, COUPLE = 5;

    int          fault_kind;
    int          fault_word;
    int          fault_bit;
    int          aggressor_word;
    int          aggressor_bit;
    int          active_segment;
    int          active_edge;
    int          segment;
    int          edge_count;
    logic [15:0] shadow [0:15];

    // Each pass sees the write of the previous cycle against the shadow copy
    // taken before it, and runs ahead of the read of this cycle.
    always @(posedge CLK) begin
        #1;
        if (fault_kind != NONE && (segment > active_segment
            || (segment == active_segment && edge_count >= active_edge))) begin
            case (fault_kind)
                STUCK0: memory.storage[fault_word][fault_bit] = 1'b0;
                STUCK1: memory.storage[fault_word][fault_bit] = 1'b1;
                RISE:   if (shadow[fault_word][fault_bit] === 1'b0
                            && memory.storage[fault_word][fault_bit] === 1'b1)
                            memory.storage[fault_word][fault_bit] = 1'b0;
                FALL:   if (shadow[fault_word][fault_bit] === 1'b1
                            && memory.storage[fault_word][fault_bit] === 1'b0)
                            memory.storage[fault_word][fault_bit] = 1'b1;
                COUPLE: if (shadow[aggressor_word][aggressor_bit] === 1'b0
                            && memory.storage[aggressor_word][aggressor_bit] === 1'b1)
                            memory.storage[fault_word][fault_bit] = 1'b1;
                default: ;
            endcase
        end
        for (int w = 0; w < 16; w++) shadow[w] = memory.storage[w];
    end

    // ========================================================================
    // Tester
    // ========================================================================
    int   expect_segment;
    int   expect_edge;
    int   expect_address;
    int   retention_pause;
    logic seen_fail;
    logic sequence_ok;
    logic fail_early;
    logic fail_late;
    logic address_ok;
    logic quiet_ok;

    // one clock cycle, outputs sampled 100 ns after the rising edge
    task automatic cycle;
        CLK = 1'b1;
        edge_count++;
        #100;
        if (segment > 0) begin
            if (edge_count <= length[segment]) begin
                if (memory.address !== 4'(ref_address[segment][edge_count])
                    || memory.write !== ref_write[segment][edge_count]
                    || (ref_write[segment][edge_count]
                        && memory.data !== {16{ref_value[segment][edge_count]}}))
                    sequence_ok = 1'b0;
            end else if (memory.write !== 1'b0)
                quiet_ok = 1'b0;
            if (segment == expect_segment && edge_count == expect_edge - 1 && FAIL !== 1'b0)
                fail_early = 1'b1;
            if (segment == expect_segment && edge_count == expect_edge) begin
                if (FAIL !== 1'b1) fail_late = 1'b1;
                if (FAIL_ADDR !== 4'(expect_address)) address_ok = 1'b0;
            end
            if (segment == 3 && edge_count == LAST - 1 && DONE !== 1'b0)
                check(0, "DONE before the last compare");
            if (segment == 3 && edge_count == LAST && DONE !== 1'b1)
                check(0, "DONE not asserted at the last compare");
        end else if (memory.write !== 1'b0)
            quiet_ok = 1'b0;
        if (FAIL === 1'b1) seen_fail = 1'b1;
        if (FAIL !== 1'b0 && FAIL !== 1'b1) seen_fail = 1'bx;
        #(PERIOD / 2 - 100);
        CLK = 1'b0;
        #(PERIOD / 2);
    endtask

    // Segment edges count from the falling edge that samples START, so the
    // strobe rises 50 ns after rising edge 0 and falls 50 ns after edge 1.
    task automatic run_segment(input int number, input int edges);
        segment    = 0;
        edge_count = 0;
        for (int k = 0; k < 3; k++) cycle();

        CLK = 1'b1;
        #50 START = 1'b1;
        #(PERIOD / 2 - 50);
        CLK = 1'b0;
        #(PERIOD / 2);
        segment    = number;
        edge_count = 0;
        fork
            begin #50 START = 1'b0; end
            cycle();
        join
        for (int k = 1; k < edges; k++) cycle();

        check(WE === 1'b0, $sformatf("WE high with the clock stopped after segment %0d", number));
    endtask

    // stopped clock, VDDA to 0.4 V and back
    task automatic retain(input int pause);
        #2000;
        for (real v = 0.6; v > 0.41; v -= 0.02) begin VDDA = v; #100; end
        VDDA = 0.4;
        #5000;
        if (pause == retention_pause) begin
            if (pause == 1) memory.storage[15] = 16'h0400;
            else            memory.storage[15] = 16'hfbff;
        end
        for (real v = 0.4; v < 0.59; v += 0.02) begin VDDA = v; #100; end
        VDDA = 0.6;
        #2000;
    endtask

    // one complete run with an optional fault
    task automatic march(input string name, input int kind, input int word, input int bit_index,
                         input int from_segment, input int from_edge,
                         input int fail_segment, input int fail_edge);
        run_name       = name;
        fault_kind     = kind;
        fault_word     = word;
        fault_bit      = bit_index;
        active_segment = from_segment;
        active_edge    = from_edge;
        expect_segment = fail_segment;
        expect_edge    = fail_edge;
        expect_address = word;
        seen_fail      = 1'b0;
        sequence_ok    = 1'b1;
        fail_early     = 1'b0;
        fail_late      = 1'b0;
        address_ok     = 1'b1;
        quiet_ok       = 1'b1;
        segment        = 0;
        edge_count     = 0;

        // power-up with the controller in reset
        TM   = 1'b0;
        VDDA = 0.0;
        #1000;
        VDDA = 0.6;
        for (int k = 0; k < 3; k++) cycle();
        #(50);
        TM = 1'b1;
        #(PERIOD - 50);

        run_segment(1, 16);
        retain(1);
        run_segment(2, 32);
        retain(2);
        run_segment(3, LAST + 3);

        check(sequence_ok, "accesses differ from March C-");
        check(quiet_ok, "a write outside an element");
        check(DONE === 1'b1, "DONE low at the end");
        if (fail_segment == 0) begin
            check(seen_fail === 1'b0, "FAIL on a fault-free memory");
        end else begin
            check(!fail_early, "FAIL before the compare of the faulty word");
            check(!fail_late, "FAIL not asserted at the compare of the faulty word");
            check(address_ok, "FAIL_ADDR wrong at the first mismatch");
            check(FAIL === 1'b1 && FAIL_ADDR === 4'(word), "FAIL or FAIL_ADDR not held to the end");
        end
        fault_kind     = NONE;
        retention_pause = 0;
    endtask

    // ========================================================================
    // Runs
    // ========================================================================
    initial begin
        fault_kind     = NONE;
        retention_pause = 0;
        segment        = 0;
        edge_count     = 0;
        #1;

        march("fault-free", NONE, 0, 0, 0, 0, 0, 0);

        // stuck bits in words 0 and 15, each from the start of one element
        foreach (edge_words[i]) begin
            march($sformatf("word %0d stuck at 1 from up(w0)", edge_words[i]), STUCK1, edge_words[i], 3,
                  1, 1, 2, read_edge(2, 1, edge_words[i]));
            march($sformatf("word %0d stuck at 1 from up(r0,w1)", edge_words[i]), STUCK1, edge_words[i], 3,
                  2, 1, 2, read_edge(2, 1, edge_words[i]));
            march($sformatf("word %0d stuck at 0 from up(r1,w0)", edge_words[i]), STUCK0, edge_words[i], 12,
                  3, 1, 3, read_edge(3, 2, edge_words[i]));
            march($sformatf("word %0d stuck at 1 from down(r0,w1)", edge_words[i]), STUCK1, edge_words[i], 0,
                  3, 33, 3, read_edge(3, 3, edge_words[i]));
            march($sformatf("word %0d stuck at 0 from down(r1,w0)", edge_words[i]), STUCK0, edge_words[i], 15,
                  3, 65, 3, read_edge(3, 4, edge_words[i]));
            march($sformatf("word %0d stuck at 1 from up(r0)", edge_words[i]), STUCK1, edge_words[i], 7,
                  3, 97, 3, read_edge(3, 5, edge_words[i]));
        end

        // transition faults
        march("word 7 bit 5 cannot rise", RISE, 7, 5, 1, 1, 3, read_edge(3, 2, 7));
        march("word 7 bit 5 cannot fall", FALL, 7, 5, 1, 1, 3, read_edge(3, 3, 7));

        // word 4 bit 0 rising sets word 9 bit 0
        aggressor_word = 4;
        aggressor_bit  = 0;
        march("coupling from word 4 to word 9", COUPLE, 9, 0, 1, 1, 2, read_edge(2, 1, 9));

        // retention loss of word 15 in each pause
        retention_pause = 1;
        march("word 15 loses zeros in the first pause", NONE, 15, 0, 0, 0, 2, read_edge(2, 1, 15));
        retention_pause = 2;
        march("word 15 loses ones in the second pause", NONE, 15, 0, 0, 0, 3, read_edge(3, 2, 15));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
