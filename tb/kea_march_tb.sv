// ----------------------------------------------------------------------------
// kea_march_tb.sv   self-checking March C- testbench around the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module kea_march_tb;

    localparam real PERIOD      = 1000.0;
    localparam int  BACKGROUNDS = 5;
    localparam int  STOP_1      = 17;
    localparam int  STOP_2      = 33;
    localparam int  LAST        = 753;
    localparam int  TAIL        = 6;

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

    // column shorts on the model's pins
    localparam int OPEN = 0, DATA_SHORT = 1, BITLINE_SHORT = 2;

    int         short_columns = OPEN;
    wire [15:0] memory_d;
    wire [15:0] memory_q;

    // Either line of a shorted pair pulls both low.
    function automatic logic [15:0] shorted(input logic [15:0] word);
        logic both;
        both = word[7] & word[8];
        return {word[15:9], both, both, word[6:0]};
    endfunction

    assign memory_d = short_columns == DATA_SHORT    ? shorted(D)        : D;
    assign Q        = short_columns == BITLINE_SHORT ? shorted(memory_q) : memory_q;

    // These figures are a functional stand-in well inside the 1 us cycle
    // (a replica delay of 20 ns), not figures of the macro. The fault passes
    // below run 1 ns after each rising edge and rely on T_DECODE being longer
    // than that.
    kea_lowrail #(
        .T_DECODE    (10.0),
        .T_START     (0.0),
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
        .VDDA(VDDA), .CLK(CLK), .A(A), .D(memory_d), .WE(WE), .Q(memory_q)
    );

    // ========================================================================
    // Reference March C-
    // ========================================================================
    // Segment 1 is up(w0) of the first background, segment 2 its up(r0,w1),
    // segment 3 the rest of it and the four later backgrounds. Entry k is
    // captured at rising edge k.
    int          length         [1:3];
    int          ref_address    [1:3][1:752];
    logic        ref_write      [1:3][1:752];
    logic [15:0] ref_data       [1:3][1:752];
    int          ref_element    [1:3][1:752];
    int          ref_background [1:3][1:752];

    function automatic logic [15:0] pattern(input int background);
        case (background)
            1:       return 16'h5555;
            2:       return 16'h3333;
            3:       return 16'h0f0f;
            4:       return 16'h00ff;
            default: return 16'h0000;
        endcase
    endfunction

    task automatic add(input int segment, input int background, input int element,
                       input int address, input logic write, input logic [15:0] data);
        length[segment]++;
        ref_address[segment][length[segment]]    = address;
        ref_write[segment][length[segment]]      = write;
        ref_data[segment][length[segment]]       = data;
        ref_element[segment][length[segment]]    = element;
        ref_background[segment][length[segment]] = background;
    endtask

    initial begin
        for (int s = 1; s <= 3; s++) length[s] = 0;
        for (int b = 0; b < BACKGROUNDS; b++) begin
            logic [15:0] zero;
            int          first;
            int          second;

            zero   = pattern(b);
            first  = b == 0 ? 1 : 3;
            second = b == 0 ? 2 : 3;
            for (int a = 0; a < 16; a++)
                add(first, b, 0, a, 1, zero);
            for (int a = 0; a < 16; a++) begin
                add(second, b, 1, a, 0, zero); add(second, b, 1, a, 1, ~zero);
            end
            for (int a = 0; a < 16; a++) begin
                add(3, b, 2, a, 0, ~zero); add(3, b, 2, a, 1, zero);
            end
            for (int a = 15; a >= 0; a--) begin
                add(3, b, 3, a, 0, zero); add(3, b, 3, a, 1, ~zero);
            end
            for (int a = 15; a >= 0; a--) begin
                add(3, b, 4, a, 0, ~zero); add(3, b, 4, a, 1, zero);
            end
            for (int a = 0; a < 16; a++)
                add(3, b, 5, a, 0, zero);
        end
    end

    // compare edge of the read of a word in an element
    function automatic int read_edge(input int segment, input int background,
                                     input int element, input int address);
        for (int k = 1; k <= length[segment]; k++)
            if (ref_background[segment][k] == background && ref_element[segment][k] == element
                && ref_address[segment][k] == address && !ref_write[segment][k])
                return k + 1;
        return -1;
    endfunction

    // ========================================================================
    // Checks
    // ========================================================================
    int    failures = 0;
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
    int          second_word;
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
                STUCK0: begin
                    memory.storage[fault_word][fault_bit] = 1'b0;
                    if (second_word >= 0) memory.storage[second_word][fault_bit] = 1'b0;
                end
                STUCK1: begin
                    memory.storage[fault_word][fault_bit] = 1'b1;
                    if (second_word >= 0) memory.storage[second_word][fault_bit] = 1'b1;
                end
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
    int   unpowered_pause;
    int   abort_edge;
    int   strobes [$];          // segment * 10000 + edge
    logic strobe_high;
    logic seen_fail;
    logic sequence_ok;
    logic fail_early;
    logic fail_late;
    logic address_ok;
    logic quiet_ok;

    function automatic logic strobe_due;
        foreach (strobes[i])
            if (strobes[i] == segment * 10000 + edge_count) return 1'b1;
        return 1'b0;
    endfunction

    // One clock cycle, outputs sampled 100 ns after the rising edge. A stray
    // START strobe rises 50 ns after its edge and falls 50 ns after the next.
    task automatic cycle;
        CLK = 1'b1;
        edge_count++;
        #50;
        if (strobe_high) begin START = 1'b0; strobe_high = 1'b0; end
        if (strobe_due()) begin START = 1'b1; strobe_high = 1'b1; end
        #50;
        if (segment > 0) begin
            if (edge_count <= length[segment]) begin
                if (memory.address !== 4'(ref_address[segment][edge_count])
                    || memory.write !== ref_write[segment][edge_count]
                    || (ref_write[segment][edge_count] && D !== ref_data[segment][edge_count]))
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
    // The clock stops low after the last edge, with the macro's own write
    // register holding the access captured there.
    task automatic run_segment(input int number, input int edges, input logic stops);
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

        if (stops)
            check(memory.write === 1'b0,
                  $sformatf("the macro's write register high at the stop after edge %0d of segment %0d",
                            edges, number));
    endtask

    // stopped clock, VDDA to 0.4 V (or below the retention voltage) and back
    task automatic retain(input int pause);
        real low;

        low = pause == unpowered_pause ? 0.24 : 0.4;
        #2000;
        for (real v = 0.6; v > low + 0.01; v -= 0.02) begin VDDA = v; #100; end
        VDDA = low;
        #5000;
        if (pause == retention_pause) begin
            if (pause == 1) memory.storage[15] = 16'h0400;
            else            memory.storage[15] = 16'hfbff;
        end
        for (real v = low; v < 0.59; v += 0.02) begin VDDA = v; #100; end
        VDDA = 0.6;
        #2000;
    endtask

    // TM high 50 ns after a falling edge, one idle period before the first START
    task automatic release_reset;
        for (int k = 0; k < 3; k++) cycle();
        #(50);
        TM = 1'b1;
        #(PERIOD - 50);
    endtask

    // run up to an edge of segment 3, then TM low 50 ns after the next edge
    task automatic abort;
        run_segment(1, STOP_1, 1'b1);
        retain(1);
        run_segment(2, STOP_2, 1'b1);
        retain(2);
        run_segment(3, abort_edge, 1'b0);
        CLK = 1'b1;
        #50 TM = 1'b0;
        #(PERIOD / 2 - 50);
        CLK = 1'b0;
        #(PERIOD / 2);
        segment    = 0;
        edge_count = 0;
    endtask

    // defaults of a run
    task automatic clear;
        fault_kind      = NONE;
        fault_word      = 0;
        second_word     = -1;
        fault_bit       = 0;
        aggressor_word  = 0;
        aggressor_bit   = 0;
        active_segment  = 0;
        active_edge     = 0;
        expect_segment  = 0;
        expect_edge     = 0;
        expect_address  = 0;
        retention_pause = 0;
        unpowered_pause = 0;
        abort_edge      = 0;
        short_columns   = OPEN;
        strobes.delete();
    endtask

    // a fault in one or two words from an edge of a segment
    task automatic inject(input int kind, input int word, input int bit_index,
                          input int from_segment, input int from_edge);
        fault_kind     = kind;
        fault_word     = word;
        fault_bit      = bit_index;
        active_segment = from_segment;
        active_edge    = from_edge;
    endtask

    // first mismatch expected at a compare edge of a segment
    task automatic expect_fail(input int fail_segment, input int fail_edge, input int address);
        expect_segment = fail_segment;
        expect_edge    = fail_edge;
        expect_address = address;
    endtask

    // one complete run with the setup above, then the defaults again
    task automatic march(input string name);
        run_name    = name;
        strobe_high = 1'b0;
        segment     = 0;
        edge_count  = 0;

        // power-up with the controller in reset
        TM   = 1'b0;
        VDDA = 0.0;
        #1000;
        VDDA = 0.6;
        release_reset();

        // An aborted run keeps the supply and the data it wrote.
        if (abort_edge > 0) begin
            abort();
            release_reset();
        end

        seen_fail   = 1'b0;
        sequence_ok = 1'b1;
        fail_early  = 1'b0;
        fail_late   = 1'b0;
        address_ok  = 1'b1;
        quiet_ok    = 1'b1;

        run_segment(1, STOP_1, 1'b1);
        retain(1);
        run_segment(2, STOP_2, 1'b1);
        retain(2);
        run_segment(3, LAST + TAIL, 1'b1);

        check(sequence_ok, "accesses differ from March C-");
        check(quiet_ok, "a write outside an element");
        check(DONE === 1'b1, "DONE low at the end");
        if (expect_segment == 0) begin
            check(seen_fail === 1'b0, "FAIL on a fault-free memory");
        end else begin
            check(expect_edge > 0, "the faulty word's read is not in the reference");
            check(!fail_early, "FAIL before the compare of the faulty word");
            check(!fail_late, "FAIL not asserted at the compare of the faulty word");
            check(address_ok, "FAIL_ADDR wrong at the first mismatch");
            check(FAIL === 1'b1 && FAIL_ADDR === 4'(expect_address),
                  "FAIL or FAIL_ADDR not held to the end");
        end
        clear();
    endtask

    // ========================================================================
    // Runs
    // ========================================================================
    int edge_words [2] = '{0, 15};

    initial begin
        clear();
        segment    = 0;
        edge_count = 0;
        #1;

        // reference against the stop and DONE edges
        run_name = "reference";
        check(length[1] + 1 == STOP_1 && length[2] + 1 == STOP_2 && length[3] + 1 == LAST,
              "segment lengths differ from the stop and DONE edges");

        march("fault-free");

        // stuck bits in words 0 and 15, each from the start of one element
        foreach (edge_words[i]) begin
            int w;
            w = edge_words[i];
            inject(STUCK1, w, 3, 1, 1);
            expect_fail(2, read_edge(2, 0, 1, w), w);
            march($sformatf("word %0d stuck at 1 from up(w0)", w));
            inject(STUCK1, w, 3, 2, 1);
            expect_fail(2, read_edge(2, 0, 1, w), w);
            march($sformatf("word %0d stuck at 1 from up(r0,w1)", w));
            inject(STUCK0, w, 12, 3, 1);
            expect_fail(3, read_edge(3, 0, 2, w), w);
            march($sformatf("word %0d stuck at 0 from up(r1,w0)", w));
            inject(STUCK1, w, 0, 3, 33);
            expect_fail(3, read_edge(3, 0, 3, w), w);
            march($sformatf("word %0d stuck at 1 from down(r0,w1)", w));
            inject(STUCK0, w, 15, 3, 65);
            expect_fail(3, read_edge(3, 0, 4, w), w);
            march($sformatf("word %0d stuck at 0 from down(r1,w0)", w));
            inject(STUCK1, w, 7, 3, 97);
            expect_fail(3, read_edge(3, 0, 5, w), w);
            march($sformatf("word %0d stuck at 1 from up(r0)", w));
        end

        // transition faults
        inject(RISE, 7, 5, 1, 1);
        expect_fail(3, read_edge(3, 0, 2, 7), 7);
        march("word 7 bit 5 cannot rise");
        inject(FALL, 7, 5, 1, 1);
        expect_fail(3, read_edge(3, 0, 3, 7), 7);
        march("word 7 bit 5 cannot fall");

        // word 4 bit 0 rising sets word 9 bit 0
        inject(COUPLE, 9, 0, 1, 1);
        aggressor_word = 4;
        aggressor_bit  = 0;
        expect_fail(2, read_edge(2, 0, 1, 9), 9);
        march("coupling from word 4 to word 9");

        // Word 9 bit 4 rising sets bit 5 of the same word, which the solid
        // background never shows.
        inject(COUPLE, 9, 5, 1, 1);
        aggressor_word = 9;
        aggressor_bit  = 4;
        expect_fail(3, read_edge(3, 1, 1, 9), 9);
        march("coupling from bit 4 to bit 5 of word 9");

        // columns 7 and 8 shorted, first read of the 5555 background
        short_columns = DATA_SHORT;
        expect_fail(3, read_edge(3, 1, 1, 0), 0);
        march("D7 shorted to D8");
        short_columns = BITLINE_SHORT;
        expect_fail(3, read_edge(3, 1, 1, 0), 0);
        march("RBL7 shorted to RBL8");

        // Words 5 and 10 fail in many reads, word 10 in the last one.
        inject(STUCK1, 5, 8, 1, 1);
        second_word = 10;
        expect_fail(2, read_edge(2, 0, 1, 5), 5);
        march("words 5 and 10 stuck at 1");

        // retention loss of word 15 in each pause
        retention_pause = 1;
        expect_fail(2, read_edge(2, 0, 1, 15), 15);
        march("word 15 loses zeros in the first pause");
        retention_pause = 2;
        expect_fail(3, read_edge(3, 0, 2, 15), 15);
        march("word 15 loses ones in the second pause");

        // every word unknown after a pause below the retention voltage
        unpowered_pause = 1;
        expect_fail(2, read_edge(2, 0, 1, 0), 0);
        march("first pause below the retention voltage");
        unpowered_pause = 2;
        expect_fail(3, read_edge(3, 0, 2, 0), 0);
        march("second pause below the retention voltage");

        // START in up(w0), in the third background and after DONE
        strobes = '{1 * 10000 + 8, 3 * 10000 + 400, 3 * 10000 + LAST + 2};
        march("START strobed during the run and after DONE");

        // TM low in the third background, then a whole run
        abort_edge = 400;
        march("TM dropped in the third background");

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
