// ----------------------------------------------------------------------------
// orcette_search_tb.sv   self-checking testbench of the trim search
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module orcette_search_tb;

    localparam int  WAKE_CYCLES   = 8;
    localparam int  SETTLE_CYCLES = 32;
    localparam int  CHOP_CYCLES   = 8;
    localparam int  BITS          = 5;
    localparam real PERIOD        = 20.0;
    localparam real SKEW          = 3.0;
    localparam real COMPARE_DELAY = 5.0;
    localparam int  START_EDGES   = 3;
    localparam int  MAX_CYCLES    = 100000;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       mode  = 1'b1;
    logic       q     = 1'bx;
    logic [4:0] pins  = 5'b00000;
    logic [4:0] code;
    logic       done, en, az, swap, latch;

    orcette_search #(
        .WAKE_CYCLES   (WAKE_CYCLES),
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .CHOP_CYCLES   (CHOP_CYCLES)
    ) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .mode  (mode),
        .q     (q),
        .pins  (pins),
        .code  (code),
        .done  (done),
        .en    (en),
        .az    (az),
        .swap  (swap),
        .latch (latch)
    );

    int failures      = 0;
    int cycles        = 0;
    int search_cycles = -1;
    int answer        = 0;
    int start_cycle   = 0;
    bit clock_on      = 1'b0;
    bit watch         = 1'b0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t: %s", $realtime, what);
    endtask

    // Clock and cycle limit
    always #(PERIOD / 2) if (clock_on) clk = !clk;

    always @(posedge clk) begin
        cycles++;
        if (cycles > MAX_CYCLES) begin
            $display("FAIL: no end after %0d cycles", MAX_CYCLES);
            $finish;
        end
    end

    // Comparator
    // q goes unknown when latch rises and is valid COMPARE_DELAY later, so a
    // search that reads it before the comparator has decided spreads x into
    // code.
    logic [4:0] compared;

    always @(posedge latch) begin
        compared = code;
        q        = 1'bx;
        #(COMPARE_DELAY) q = compared > answer;
    end

    // Unknown outputs
    always @(negedge clk)
        if (watch && ^{code, done, en, az, swap, latch} === 1'bx)
            fail($sformatf("unknown output code=%b done=%b en=%b az=%b swap=%b latch=%b",
                           code, done, en, az, swap, latch));

    // Checks
    task automatic expect_outputs(input string where, input logic [4:0] want_code,
                                  input logic want_done, want_en, want_az, want_swap, want_latch);
        @(negedge clk);
        if ({code, done, en, az, swap, latch} !==
            {want_code, want_done, want_en, want_az, want_swap, want_latch})
            fail($sformatf("%s: code=%b done=%b en=%b az=%b swap=%b latch=%b, expected %b %b %b %b %b %b",
                           where, code, done, en, az, swap, latch,
                           want_code, want_done, want_en, want_az, want_swap, want_latch));
    endtask

    task automatic pulse_start();
        @(posedge clk);
        #(SKEW) start = 1'b1;
        start_cycle = cycles;
        fork
            begin
                repeat (4) @(posedge clk);
                #(SKEW) start = 1'b0;
            end
        join_none
    endtask

    task automatic expect_phase(input string name, input int count, input logic [4:0] trial,
                                input logic want_az, want_swap, want_latch);
        for (int i = 0; i < count; i++)
            expect_outputs($sformatf("%s %0d of %0d, trial %b", name, i + 1, count, trial),
                           trial, 1'b0, 1'b1, want_az, want_swap, want_latch);
    endtask

    // One whole search from the start pulse, checked cycle by cycle
    task automatic expect_search(input int target);
        logic [4:0] kept = '0;
        logic [4:0] trial;

        repeat (START_EDGES) @(posedge clk);
        expect_phase("wake", WAKE_CYCLES, 5'b10000, 1'b1, 1'b0, 1'b0);
        for (int b = BITS - 1; b >= 0; b--) begin
            trial = kept | 5'(1 << b);
            expect_phase("settle", SETTLE_CYCLES, trial, 1'b1, 1'b0, 1'b0);
            expect_phase("hold",   1,             trial, 1'b0, 1'b0, 1'b0);
            expect_phase("chop",   CHOP_CYCLES,   trial, 1'b0, 1'b1, 1'b0);
            expect_phase("latch",  1,             trial, 1'b0, 1'b1, 1'b1);
            if (trial <= target) kept = trial;
        end
        expect_outputs($sformatf("end of the search for %0d", target),
                       5'(target), 1'b1, 1'b0, 1'b0, 1'b0, 1'b0);
        if (kept != target) fail($sformatf("testbench kept %0d for %0d", kept, target));
        search_cycles = cycles - start_cycle;
    endtask

    task automatic wait_edges(input int edges);
        repeat (edges) @(posedge clk);
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Reset with the clock stopped
        #1 rst_n = 1'b0;
        #1 watch = 1'b1;
        if (^{code, done, en, az, swap, latch} === 1'bx)
            fail("unknown output in reset before any clock edge");
        if ({code, done, en, az, swap, latch} !== {5'b10000, 5'b00000})
            fail($sformatf("reset state code=%b done=%b en=%b az=%b swap=%b latch=%b",
                           code, done, en, az, swap, latch));

        clock_on = 1'b1;
        wait_edges(3);
        #(SKEW) rst_n = 1'b1;
        wait_edges(4);
        expect_outputs("idle after reset", 5'b10000, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);

        // Every code
        for (int target = 0; target < 32; target++) begin
            answer = target;
            pulse_start();
            expect_search(target);
            expect_outputs("idle after the search", 5'(target), 1'b1, 1'b0, 1'b0, 1'b0, 1'b0);
        end

        // Restart in mid-search
        answer = 5;
        pulse_start();
        repeat (WAKE_CYCLES + 2 * (SETTLE_CYCLES + CHOP_CYCLES + 2) + SETTLE_CYCLES + 4) @(posedge clk);
        #(SKEW);
        if (!(en && swap && !az))
            fail("restart test does not stand in the chop phase");
        answer = 26;
        pulse_start();
        expect_search(26);

        // Pins
        #(SKEW) mode = 1'b0;
        wait_edges(4);
        for (int p = 0; p < 32; p++) begin
            @(posedge clk);
            #(SKEW) pins = 5'(p);
            wait_edges(1);
            expect_outputs($sformatf("pins %0d", p), 5'(p), 1'b1, 1'b0, 1'b0, 1'b0, 1'b0);
        end

        // Start ignored on pins
        pulse_start();
        repeat (START_EDGES + 2) expect_outputs("start on pins", 5'd31, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0);

        // Back to the search keeps its result
        #(SKEW) mode = 1'b1;
        wait_edges(4);
        expect_outputs("search result after pins", 5'd26, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0);

        // Pins in mid-search
        answer = 9;
        pulse_start();
        repeat (SETTLE_CYCLES + 10) @(posedge clk);
        if (!en) fail("no search to leave for the pins");
        pins = 5'd3;
        #(SKEW) mode = 1'b0;
        wait_edges(3);
        expect_outputs("pins in mid-search", 5'd3, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0);
        #(SKEW) mode = 1'b1;
        wait_edges(4);
        expect_outputs("abandoned search", 5'd26, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0);

        // Reset in mid-search
        answer = 17;
        pulse_start();
        repeat (SETTLE_CYCLES + CHOP_CYCLES + 5) @(posedge clk);
        #(SKEW) rst_n = 1'b0;
        #1;
        if (^{code, done, en, az, swap, latch} === 1'bx)
            fail("unknown output in reset during a search");
        if ({code, done, en, az, swap, latch} !== {5'b10000, 5'b00000})
            fail($sformatf("reset in mid-search: code=%b done=%b en=%b az=%b swap=%b latch=%b",
                           code, done, en, az, swap, latch));
        wait_edges(2);
        #(SKEW) rst_n = 1'b1;
        wait_edges(4);
        expect_outputs("idle after the second reset", 5'b10000, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0);

        // A search after reset
        answer = 13;
        pulse_start();
        expect_search(13);

        $display("failures = %0d", failures);
        if (search_cycles > 0) $display("search_cycles = %0d", search_cycles);
        $finish;
    end

endmodule
