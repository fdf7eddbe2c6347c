// ============================================================================
// bist_bench.sv        self-checking testbench and reset test of bist
// ============================================================================

`timescale 1ns / 1ps

module bist_bench;

    localparam real PERIOD     = 40.0;
    localparam real DATA_DELAY = 0.4;
    localparam int  WAIT       = 8;
    localparam int  CHECK      = 127;
    localparam int  LAST       = WAIT + CHECK;     // edge that must raise DONE
    localparam int  LEAST_L    = 2;                // launch, sample and compare edges
    localparam int  LONG_L     = 3;
    localparam int  DEPTH      = 8;

    // ------------------------------------------------------------------------
    // Clock, stimulus and instances
    // ------------------------------------------------------------------------
    logic bitclk = 1'b0;
    logic rst_n  = 1'b1;
    logic test   = 1'b0;

    always #(PERIOD / 2) bitclk = ~bitclk;

    logic [1:0] data = 2'b00;
    logic [1:0] flip, pass, done;

    // Default latency and L = 3 side by side, each with its own channel
    bist               short_latency (.bitclk, .rst_n, .test, .data(data[0]),
                                      .flip(flip[0]), .pass(pass[0]), .done(done[0]));
    bist #(.L(LONG_L)) long_latency  (.bitclk, .rst_n, .test, .data(data[1]),
                                      .flip(flip[1]), .pass(pass[1]), .done(done[1]));

    int latency [2] = '{short_latency.L, LONG_L};

    // $isunknown on a concatenation is unreliable in Icarus 13, so the
    // outputs are joined in a wire and tested bit by bit.
    wire [5:0] outputs = {flip, pass, done};

    // ------------------------------------------------------------------------
    // Counts
    // ------------------------------------------------------------------------
    int failures        = 0;
    int unknown_outputs = 0;

    task automatic fail(input string text);
        failures++;
        $display("fail: %s", text);
    endtask

    task automatic count_unknown(input string when);
        for (int i = 0; i < 6; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
                unknown_outputs++;
                $display("fail: output bit %0d is %b %s", i, outputs[i], when);
            end
    endtask

    // ------------------------------------------------------------------------
    // Reference pattern
    // ------------------------------------------------------------------------
    // The known answer is the project's PRBS-7 pattern file, written by a
    // separate Tcl generator.
    bit pattern [CHECK];
    int pattern_bits = 0;
    int transitions;

    task automatic read_pattern;
        string path;
        int    channel, character;
        if (!$value$plusargs("pattern=%s", path))
            path = "tests/cases/prbs7.txt";
        channel = $fopen(path, "r");
        if (channel == 0) begin
            fail($sformatf("no pattern file at %s", path));
            return;
        end
        character = $fgetc(channel);
        while (character != -1) begin
            if (character == "#")
                while (character != -1 && character != "\n")
                    character = $fgetc(channel);
            else if ((character == "0" || character == "1") && pattern_bits < CHECK) begin
                pattern[pattern_bits] = character == "1";
                pattern_bits++;
            end
            character = $fgetc(channel);
        end
        $fclose(channel);
        if (pattern_bits != CHECK)
            fail($sformatf("pattern file holds %0d bits, not %0d", pattern_bits, CHECK));
    endtask

    // ------------------------------------------------------------------------
    // Channel
    // ------------------------------------------------------------------------
    // The channel stands for the comparator. It latches FLIP on every rising
    // edge, which is the value bist launched at the edge before, and drives
    // DATA_DELAY later, through L - 2 more bits of delay and with the burst's
    // polarity. Settings of the case in progress follow. An edge number
    // counts rising edges from TEST's rise, so the DATA that bist samples at
    // edge n is set at edge n - 1.
    bit invert;            // burst polarity
    int extra;             // channel bits beyond the instance's L
    int stuck;             // -1, or DATA held at 0 or 1
    int flipped;           // edge whose DATA is inverted, 0 for none
    int wait_mode;         // 0 clean, 1 random, 2 inverted, over edges 1 to WAIT
    int random_seed;

    int  edge_number = 0;
    bit  line [2][DEPTH];
    bit  launched [$];

    bit value;
    int sample;

    always @(posedge bitclk) begin
        if (test)
            edge_number++;
        sample = edge_number + 1;

        // FLIP launched at the last rising edge
        if (test && edge_number >= 2)
            launched.push_back(flip[0]);
        if (test && edge_number >= 2 && flip[1] !== flip[0])
            fail($sformatf("edge %0d: the two instances launch different bits", edge_number));

        for (int k = 0; k < 2; k++) begin
            for (int i = DEPTH - 1; i > 0; i--)
                line[k][i] = line[k][i-1];
            line[k][0] = flip[k];

            value = line[k][latency[k] - LEAST_L + extra] ^ invert;
            if (stuck >= 0)
                value = stuck[0];
            if (sample == flipped)
                value = !value;
            if (sample <= WAIT && wait_mode == 1)
                value = $random(random_seed) & 1;
            if (sample <= WAIT && wait_mode == 2)
                value = !value;
            data[k] <= #(DATA_DELAY) value;
        end
    end

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------
    int  done_edge [2];
    real last_rise = 0.0;
    int  low_edges = 0;

    always @(posedge done[0]) done_edge[0] = edge_number;
    always @(posedge done[1]) done_edge[1] = edge_number;

    always @(posedge bitclk) last_rise = $realtime;

    // FLIP moves only on a rising edge, or low with reset
    always @(flip[0] or flip[1])
        if (rst_n === 1'b1 && $realtime != last_rise)
            fail($sformatf("FLIP moved at %0.3f ns, away from a rising edge", $realtime));

    // FLIP low from the first rising edge with TEST low, and nothing unknown
    // once reset has acted. FLIP is read at the falling edge, after the
    // rising edge has updated it.
    always @(posedge bitclk) begin
        low_edges = test ? 0 : low_edges + 1;
        count_unknown("at a rising edge");
    end

    always @(negedge bitclk) begin
        if (low_edges >= 1 && flip !== 2'b00)
            fail($sformatf("FLIP is %b with TEST low", flip));
        count_unknown("at a falling edge");
    end

    // PASS never leads DONE
    always @(posedge bitclk)
        for (int k = 0; k < 2; k++)
            if (pass[k] === 1'b1 && done[k] !== 1'b1)
                fail($sformatf("L=%0d: PASS is high before DONE", latency[k]));

    // ------------------------------------------------------------------------
    // Case sequencing
    // ------------------------------------------------------------------------
    task automatic settings_clean;
        invert      = 1'b0;
        extra       = 0;
        stuck       = -1;
        flipped     = 0;
        wait_mode   = 0;
        random_seed = 1;
    endtask

    task automatic restart;
        @(posedge bitclk);
        #(PERIOD / 4) rst_n = 1'b0;
        test = 1'b0;
        #(PERIOD / 4);
        if (done !== 2'b00 || pass !== 2'b00 || flip !== 2'b00)
            fail($sformatf("outputs not cleared by RST_N: done %b pass %b flip %b", done, pass, flip));
        count_unknown("during reset");
        repeat (2) @(posedge bitclk);
        #(PERIOD / 4) rst_n = 1'b1;
        edge_number = 0;
        repeat (2) @(posedge bitclk);
    endtask

    task automatic start_test;
        @(posedge bitclk);
        #1;
        done_edge[0] = 0;
        done_edge[1] = 0;
        launched.delete();
        test = 1'b1;
    endtask

    task automatic stop_test;
        @(posedge bitclk);
        #1 test = 1'b0;
        edge_number = 0;
        repeat (3) @(posedge bitclk);
    endtask

    // A case runs until 5 edges past the last compared bit, then checks the
    // edge of DONE and the level of PASS.
    task automatic run_case(input string name, input bit expect_pass);
        restart();
        start_test();
        wait (edge_number == LAST + 5);
        for (int k = 0; k < 2; k++) begin
            if (done_edge[k] != LAST)
                fail($sformatf("%s, L=%0d: DONE rose at edge %0d, not %0d (%0d compared bits)",
                               name, latency[k], done_edge[k], LAST, done_edge[k] - WAIT));
            if (done[k] !== 1'b1)
                fail($sformatf("%s, L=%0d: DONE fell after rising", name, latency[k]));
            if (pass[k] !== expect_pass)
                fail($sformatf("%s, L=%0d: PASS is %b, expected %b",
                               name, latency[k], pass[k], expect_pass));
        end
        stop_test();
        if (done !== 2'b11)
            fail($sformatf("%s: DONE did not hold with TEST low", name));
        settings_clean();
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    initial begin
        settings_clean();
        read_pattern();

        // reset before the first clock edge
        #0.5 rst_n = 1'b0;
        #1 count_unknown("in reset before the first clock edge");
        if (outputs !== 6'b0)
            fail($sformatf("outputs are %b in reset, not all low", outputs));
        wait (bitclk);
        #(PERIOD / 4) rst_n = 1'b1;

        // both polarities
        run_case("clean", 1'b1);
        invert = 1'b1;
        run_case("clean inverted", 1'b1);

        // stuck DATA
        stuck = 0;
        run_case("DATA stuck at 0", 1'b0);
        stuck = 1;
        run_case("DATA stuck at 1", 1'b0);
        stuck = 1;
        invert = 1'b1;
        run_case("DATA stuck at 1, inverted burst", 1'b0);

        // one flipped bit, inside and at both ends of the window
        flipped = 10;
        run_case("bit 2 flipped", 1'b0);
        flipped = 70;
        run_case("bit 62 flipped", 1'b0);
        flipped = LAST;
        run_case("bit 127 flipped", 1'b0);
        flipped = LAST;
        invert = 1'b1;
        run_case("bit 127 flipped, inverted burst", 1'b0);
        flipped = WAIT;
        run_case("last waiting bit flipped", 1'b1);
        flipped = LAST + 1;
        run_case("bit after the window flipped", 1'b1);

        // wrong first compared bit sets the wrong polarity
        flipped = WAIT + 1;
        run_case("first compared bit wrong", 1'b0);
        flipped = WAIT + 1;
        invert = 1'b1;
        run_case("first compared bit wrong, inverted burst", 1'b0);

        // Polarity is aligned on the first compared bit, the ninth rising
        // edge after TEST, and the eight bits before it are ignored. Random
        // or inverted bits there must still give PASS. A wrong first
        // compared bit sets the wrong polarity, so the other 126 bits all
        // count as errors and PASS stays low (cases above).
        for (int seed = 1; seed <= 4; seed++) begin
            wait_mode = 1;
            random_seed = seed;
            invert = seed[0];
            run_case($sformatf("random waiting bits, seed %0d", seed), 1'b1);
        end
        wait_mode = 2;
        run_case("inverted waiting bits", 1'b1);
        wait_mode = 2;
        invert = 1'b1;
        run_case("inverted waiting bits, inverted burst", 1'b1);

        // channel one bit slower than L
        extra = 1;
        run_case("latency one bit long", 1'b0);

        // TEST dropped mid-run restarts it
        restart();
        start_test();
        wait (edge_number == 60);
        stop_test();
        if (done !== 2'b00)
            fail("DONE rose in a run cut short by TEST");
        start_test();
        wait (edge_number == LAST + 2);
        for (int k = 0; k < 2; k++)
            if (done_edge[k] != LAST || pass[k] !== 1'b1)
                fail($sformatf("restart after TEST low, L=%0d: DONE at edge %0d, PASS %b",
                               latency[k], done_edge[k], pass[k]));
        stop_test();

        // pattern and transitions over three periods
        restart();
        start_test();
        wait (edge_number == 3 * CHECK + 3);
        for (int i = 0; i < 3 * CHECK && pattern_bits == CHECK; i++)
            if (launched[i] != pattern[i % CHECK]) begin
                fail($sformatf("FLIP bit %0d is %b, the pattern file has %b",
                               i, launched[i], pattern[i % CHECK]));
                break;
            end
        for (int period = 0; period < 3; period++) begin
            transitions = 0;
            for (int i = 0; i < CHECK; i++)
                transitions += launched[period * CHECK + i] != launched[period * CHECK + i + 1];
            if (transitions != 64)
                fail($sformatf("period %0d of FLIP has %0d transitions, not 64", period, transitions));
        end
        stop_test();

        // RST_N between clock edges clears a finished run at once
        restart();
        start_test();
        wait (edge_number == LAST + 2);
        @(negedge bitclk);
        #(PERIOD / 8) rst_n = 1'b0;
        #1;
        count_unknown("just after RST_N fell");
        if (outputs !== 6'b0)
            fail($sformatf("outputs are %b just after RST_N fell, not all low", outputs));
        test = 1'b0;
        repeat (2) @(posedge bitclk);
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (2) @(posedge bitclk);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
