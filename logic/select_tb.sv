// Sagvane channel select testbench

`timescale 1ns / 1ps

module sagvane_select_tb;

    parameter int CHANNELS = 4;
    parameter bit NETLIST = 1'b0;

    localparam int WIDTH = $clog2(CHANNELS);
    localparam real PERIOD = 20.0;
    localparam int SWAP = 64;
    localparam int MAX_PRINTED = 50;

    logic                clk = 1'b0;
    logic                rst_n;
    logic                enable;
    logic [WIDTH-1:0]    channel;
    logic [CHANNELS-1:0] selects;
    logic                refa, refb;
    wire  [1:0]          phases = {refa, refb};

    int cycles = 20000;
    int seed = 7;
    int failures = 0;
    int checks = 0;
    int edges = 0;
    int changes = 0;
    int resets = 0;
    int swaps = 0;
    int timed_swaps = 0;

    // Place the RTL with its count, or the routed netlist with its own
    if (NETLIST) begin : routed
        sagvane_select dut (
            .clk(clk),
            .rst_n(rst_n),
            .enable(enable),
            .channel(channel),
            .sel(selects),
            .refa(refa),
            .refb(refb)
        );
    end else begin : rtl
        sagvane_select #(.CHANNELS(CHANNELS)) dut (
            .clk(clk),
            .rst_n(rst_n),
            .enable(enable),
            .channel(channel),
            .sel(selects),
            .refa(refa),
            .refb(refb)
        );
    end

    always #(PERIOD / 2) clk = ~clk;

    // Reference model of the selects as a closed flag and the closed channel
    logic             model_closed = 1'b0;
    logic [WIDTH-1:0] model_channel = '0;

    // Reference model of the refresh as clocks since reset, the high phase
    // and the owed edges
    int model_clock = 0;
    bit model_high = 1'b0;
    bit model_on_b = 1'b1;
    bit model_fall_owed = 1'b0;
    bit model_rise_owed = 1'b0;

    function automatic logic [CHANNELS-1:0] model_selects();
        if (rst_n !== 1'b1 || !model_closed)
            return '0;
        return CHANNELS'(1) << model_channel;
    endfunction

    function automatic logic [1:0] model_phases();
        if (rst_n !== 1'b1 || !model_high)
            return 2'b00;
        return model_on_b ? 2'b01 : 2'b10;
    endfunction

    task automatic reset_model();
        model_closed = 1'b0;
        model_clock = 0;
        model_high = 1'b0;
        model_on_b = 1'b1;
        model_fall_owed = 1'b0;
        model_rise_owed = 1'b0;
    endtask

    always @(posedge clk) begin
        edges++;
        if (rst_n !== 1'b1)
            reset_model();
        else begin
            bit moving;
            bit fall_due;
            bit rise_due;

            // Step the selects, noting whether they change on this edge
            moving = 1'b0;
            if (!model_closed && enable) begin
                model_closed = 1'b1;
                model_channel = channel;
                moving = 1'b1;
            end else if (model_closed && (!enable || channel != model_channel)) begin
                model_closed = 1'b0;
                moving = 1'b1;
            end

            // Step the refresh, holding an owed edge over a select change
            fall_due = model_high && (model_fall_owed || model_clock % SWAP == SWAP - 1);
            rise_due = !model_high && (model_rise_owed || model_clock % SWAP == 0);
            model_rise_owed = (model_rise_owed || model_clock % SWAP == 0) && !(rise_due && !moving);
            model_fall_owed = fall_due && moving;
            if (fall_due && !moving)
                model_high = 1'b0;
            else if (rise_due && !moving) begin
                model_high = 1'b1;
                model_on_b = !model_on_b;
            end
            model_clock++;
        end
    end

    always @(negedge rst_n)
        reset_model();

    // Count and print one failed check
    task automatic fail(input string what);
        failures++;
        if (failures <= MAX_PRINTED)
            $display("FAIL at %0.1f ns: %s (selects %b, model %b, phases %b, model %b)",
                     $realtime, what, selects, model_selects(), phases, model_phases());
        else if (failures == MAX_PRINTED + 1)
            $display("further failures are counted, not printed");
    endtask

    // Check the outputs against the model
    task automatic check_outputs();
        checks++;
        if ($isunknown(selects) || $isunknown(phases))
            fail("unknown output");
        else if ($countones(selects) > 1)
            fail("more than one select high");
        else if (phases == 2'b11)
            fail("both refresh phases high");
        else if (rst_n !== 1'b1 && phases != 2'b00)
            fail("refresh phase high in reset");
        else if (selects !== model_selects())
            fail("selects differ from the reference model");
        else if (phases !== model_phases())
            fail("refresh phases differ from the reference model");
    endtask

    // Sample every quarter period from 1 ns, before the first edge
    // Samples sit 1 ns off the edges, and resets move on half nanoseconds,
    // so no sample races a clock edge or a reset.
    initial begin
        #1;
        forever begin
            check_outputs();
            #(PERIOD / 4);
        end
    end

    // Check break-before-make on every select change
    logic [CHANNELS-1:0] last_closed = '0;
    logic                all_low = 1'b1;
    realtime             opened_at = 0.0;

    always @(selects) begin
        if ($isunknown(selects))
            all_low = 1'b0;
        else if ($countones(selects) > 1) begin
            checks++;
            fail("two selects high together");
            all_low = 1'b0;
        end else if (selects == '0) begin
            if (!all_low)
                opened_at = $realtime;
            all_low = 1'b1;
        end else begin
            checks++;
            if (last_closed != '0 && selects != last_closed) begin
                changes++;
                if (!all_low)
                    fail("channel change with no time at every select low");
                else if ($realtime - opened_at < PERIOD - 0.001)
                    fail($sformatf("channel change after %0.1f ns with every select low",
                                   $realtime - opened_at));
            end
            last_closed = selects;
            all_low = 1'b0;
        end
    end

    // Check the order of the phases and the time between them
    logic [1:0] last_phases = 2'b00;
    logic       phase_seen = 1'b0;
    logic       last_rose_b = 1'b0;
    realtime    phases_low_at = 0.0;

    always @(phases) begin
        if (!$isunknown(phases)) begin
            logic [1:0] rose;
            rose = phases & ~last_phases;
            if (phases == 2'b11) begin
                checks++;
                fail("refresh phases high together");
            end
            if (rose != 2'b00) begin
                checks++;
                if (last_phases == 2'b00 && $realtime - phases_low_at < PERIOD - 0.001)
                    fail($sformatf("refresh phase rose %0.1f ns after both were low",
                                   $realtime - phases_low_at));
                else if (rose != (phase_seen && !last_rose_b ? 2'b01 : 2'b10))
                    fail(phase_seen ? "refresh phases out of turn" : "first phase after reset is not refa");
                phase_seen = 1'b1;
                last_rose_b = rose[0];
            end
            if (phases == 2'b00 && last_phases != 2'b00)
                phases_low_at = $realtime;
            last_phases = phases;
        end
    end

    always @(negedge rst_n)
        phase_seen = 1'b0;

    // Judge each clock edge from the outputs 1 ns either side of it
    // The edge count starts at the first edge after reset is released, where
    // the first swap is due, and every later swap is due 64 edges on. A swap
    // can be late only through select changes, so the period is timed
    // between swaps whose edges saw none.
    logic [CHANNELS-1:0] window_selects;
    logic [1:0]          window_phases;
    logic                window_reset = 1'b1;
    int                  clock = 0;
    int                  rises = 0;
    int                  last_rise = 0;
    bit                  last_on_time = 1'b0;
    int                  moves_since = 0;
    bit [1:0]            moved_before = 2'b00;

    task automatic judge_edge();
        bit moved;
        bit on_time;
        int interval;
        moved = selects !== window_selects;

        checks++;
        if (moved && phases !== window_phases)
            fail("refresh phase edge in a clock where the selects change");

        if ((phases & ~window_phases) != 2'b00) begin
            swaps++;
            checks++;
            interval = clock - last_rise;
            on_time = !moved && moved_before == 2'b00;
            if (rises == 0) begin
                on_time = clock == 0;
                if (clock > moves_since)
                    fail($sformatf("refa rose %0d clocks after reset with %0d select changes before it",
                                   clock + 1, moves_since));
            end else if (last_on_time && on_time && interval != SWAP) begin
                fail($sformatf("swap period of %0d clocks", interval));
            end else if (last_on_time && interval < SWAP) begin
                fail($sformatf("swap %0d clocks after the one before", interval));
            end else if (interval > SWAP + moves_since) begin
                fail($sformatf("swap %0d clocks after the one before, with %0d select changes",
                               interval, moves_since));
            end
            if (rises > 0 && last_on_time && on_time)
                timed_swaps++;
            rises++;
            last_rise = clock;
            last_on_time = on_time;
            moves_since = 0;
        end

        if (moved)
            moves_since++;
        moved_before = {moved_before[0], moved};
        clock++;
    endtask

    // Restart the edge count at reset
    task automatic restart_edges();
        clock = 0;
        rises = 0;
        moves_since = 0;
        moved_before = 2'b00;
    endtask

    // Sample 1 ns before each rising edge and judge 1 ns after it
    always @(negedge clk) begin
        #(PERIOD / 2 - 1);
        window_selects = selects;
        window_phases = phases;
        window_reset = rst_n !== 1'b1;
        @(posedge clk);
        #1;
        if (window_reset || rst_n !== 1'b1)
            restart_edges();
        else
            judge_edge();
    end

    always @(negedge rst_n) begin
        window_reset = 1'b1;
        restart_edges();
    end

    // Draw a random number below a bound
    function automatic int draw(input int bound);
        return {$random(seed)} % bound;
    endfunction

    // Expect given selects one nanosecond after the next rising edge
    task automatic expect_after_edge(input logic [CHANNELS-1:0] wanted, input string what);
        @(posedge clk);
        #1;
        checks++;
        if (selects !== wanted)
            fail($sformatf("%s, expected %b", what, wanted));
    endtask

    // Expect given phases one nanosecond after the next rising edge
    task automatic expect_phases(input logic [1:0] wanted, input string what);
        @(posedge clk);
        #1;
        checks++;
        if (phases !== wanted)
            fail($sformatf("%s, expected phases %b", what, wanted));
    endtask

    // Request a channel at the falling edge
    task automatic request(input logic on, input int number);
        @(negedge clk);
        enable = on;
        channel = WIDTH'(number);
    endtask

    // Wait for the falling edge before a given edge after reset
    task automatic before_edge(input int number);
        @(negedge clk);
        while (model_clock < number)
            @(negedge clk);
    endtask

    // Assert reset between edges and hold it across a number of rising edges
    // The core's power-on reset spans many clocks. A pulse that spans no
    // rising edge could shorten the gap between two channels.
    task automatic pulse_reset(input int held_edges);
        @(posedge clk);
        #(draw(19) + 0.5);
        rst_n = 1'b0;
        resets++;
        #0.5;
        checks++;
        if (selects !== '0 || phases !== 2'b00)
            fail("output still high 0.5 ns after reset was asserted");
        repeat (held_edges) @(posedge clk);
        #(draw(19) + 0.5);
        rst_n = 1'b1;
    endtask

    // Walk from every channel to every other one
    task automatic walk_channels();
        for (int from = 0; from < CHANNELS; from++)
            for (int to = 0; to < CHANNELS; to++)
                if (from != to) begin
                    request(1'b1, from);
                    repeat (2) @(posedge clk);
                    request(1'b1, to);
                    expect_after_edge('0, $sformatf("no gap from channel %0d to %0d", from, to));
                    expect_after_edge(CHANNELS'(1) << to, $sformatf("channel %0d not closed after the gap", to));
                    expect_after_edge(CHANNELS'(1) << to, $sformatf("channel %0d not held", to));
                end
    endtask

    // Toggle enable around a closed channel
    task automatic toggle_enable();
        request(1'b1, 1);
        repeat (3) @(posedge clk);
        request(1'b0, 1);
        expect_after_edge('0, "select high one clock after enable fell");
        request(1'b1, 3);
        expect_after_edge(CHANNELS'(8), "channel 3 not closed one clock after enable rose");
        request(1'b0, 3);
        expect_after_edge('0, "a one-clock enable drop kept channel 3 closed");
        request(1'b1, 3);
        expect_after_edge(CHANNELS'(8), "channel 3 not closed again");
        request(1'b1, 0);
        expect_after_edge('0, "no gap from channel 3 to 0");
        request(1'b1, 2);
        expect_after_edge(CHANNELS'(4), "a request changed during the gap was not the one closed");
    endtask

    // Move the selects on the edges of a swap and expect each phase edge a clock late
    task automatic refresh_swaps();
        request(1'b0, 0);
        pulse_reset(2);
        expect_phases(2'b10, "refa not raised on the first edge after reset");
        request(1'b1, 1);
        expect_phases(2'b10, "refa not held");

        // Open and close on the fall and the rise of the first swap
        before_edge(SWAP - 1);
        enable = 1'b1;
        channel = WIDTH'(2);
        expect_phases(2'b10, "refa fell on the edge where the selects opened");
        expect_phases(2'b10, "refa fell on the edge where the selects closed");
        expect_phases(2'b00, "refa not lowered on the first edge without a select change");
        expect_phases(2'b01, "refb not raised one clock after refa fell");

        // Keep the next swap on its own edges
        before_edge(2 * SWAP - 1);
        expect_phases(2'b00, "refb not lowered on time after a late swap");
        expect_phases(2'b10, "refa not raised on time after a late swap");

        // Open on the rise alone
        before_edge(3 * SWAP);
        enable = 1'b0;
        expect_phases(2'b00, "refb rose on the edge where the selects opened");
        expect_phases(2'b01, "refb not raised on the first edge without a select change");

        // Close on the fall alone, which moves the rise as well
        before_edge(4 * SWAP - 1);
        enable = 1'b1;
        channel = WIDTH'(CHANNELS - 1);
        expect_phases(2'b01, "refb fell on the edge where the selects closed");
        expect_phases(2'b00, "refb not lowered on the first edge without a select change");
        expect_phases(2'b10, "refa not raised one clock after refb fell");

        // Change the selects on every edge for longer than a swap, which holds the phases
        before_edge(5 * SWAP - 10);
        for (int cycle = 0; cycle < 3 * SWAP; cycle++) begin
            enable = !enable;
            @(negedge clk);
        end
        enable = 1'b1;
        repeat (3 * SWAP) @(posedge clk);
    endtask

    // Change inputs at random on falling edges, with rare resets
    // Calm stretches of one to four swaps let the swap period be timed.
    task automatic random_run(input int count);
        int calm = 0;
        for (int cycle = 0; cycle < count; cycle++) begin
            @(negedge clk);
            if (calm > 0)
                calm--;
            else
                case (draw(16))
                    0, 1, 2, 3: channel = WIDTH'(draw(CHANNELS));
                    4:          enable = ~enable;
                    5:          if (draw(32) == 0) pulse_reset(1 + draw(4));
                    6:          if (draw(16) == 0) calm = SWAP + draw(3 * SWAP);
                    default:    ;
                endcase
        end
    endtask

    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("seed=%d", seed));
        $display("select_tb: %0d channels, %0s, seed %0d, %0d random cycles",
                 CHANNELS, NETLIST ? "netlist" : "RTL", seed, cycles);

        // Power-on reset asserted from time zero with a channel requested
        rst_n <= 1'b0;
        enable = 1'b1;
        channel = WIDTH'(2);
        $display("select_tb: power-on reset");
        repeat (4) @(posedge clk);
        #7.5 rst_n = 1'b1;
        expect_after_edge(CHANNELS'(4), "channel 2 not closed on the first edge after reset");
        checks++;
        if (phases !== 2'b00)
            fail("a refresh phase rose on the edge where channel 2 closed");
        expect_phases(2'b10, "refa not raised on the second edge after reset");

        $display("select_tb: every channel change");
        walk_channels();

        $display("select_tb: enable toggles");
        toggle_enable();

        $display("select_tb: reset between edges");
        request(1'b1, 3);
        repeat (2) @(posedge clk);
        pulse_reset(3);
        expect_after_edge(CHANNELS'(8), "channel 3 not closed again after reset");
        request(1'b1, 0);
        pulse_reset(1);
        request(1'b1, 0);
        repeat (2) @(posedge clk);

        $display("select_tb: refresh swaps around select changes");
        refresh_swaps();

        $display("select_tb: random stimulus");
        random_run(cycles);

        @(posedge clk);
        #1;
        $display("select_tb: %0d channel changes, %0d resets between edges", changes, resets);
        $display("select_tb: %0d refresh swaps, %0d periods timed between swaps on time",
                 swaps, timed_swaps);
        $display("select_tb: %0d cycles, %0d checks, %0d failures", edges, checks, failures);
        $finish;
    end

endmodule
