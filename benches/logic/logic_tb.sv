`timescale 1ns / 1ps

module logic_tb;

    localparam realtime PERIOD      = 25.0;
    localparam realtime FIRST_EDGE  = 12.5;
    localparam realtime GUARD       = 0.02;
    localparam int      SETTLE      = 8;
    localparam int      RESET_EDGES = 2;
    localparam int      WAKE        = 4;
    localparam int      WRITES      = 300;
    localparam realtime WAKE_LIMIT  = 500.0;

    // rising CLK edges from the last release to READY with the pins held, counted from
    // the first edge after the release
    localparam int READY_AFTER_WAKE      = 16;
    localparam int READY_AFTER_WAKE_OFF  = 14;
    localparam int READY_AFTER_RESET     = 13;
    localparam int READY_AFTER_RESET_OFF = 10;

    typedef enum logic [1:0] {OFF, LOW, HIGH} mode_t;

    logic clk;
    logic clock_wave    = 1'b0;
    logic clock_level   = 1'b0;
    bit   clock_running = 1'b1;
    int   clock_stops   = 0;
    logic rst_n    = 1'b1;
    logic pd       = 1'b0;
    logic en       = 1'b0;
    logic gain_sel = 1'b0;
    logic core_on;
    logic byp_on;
    logic ready;
    logic model_core_on;
    logic model_byp_on;
    logic model_ready;

    int failures    = 0;
    int writes      = 0;
    int resets      = 0;
    int power_downs = 0;
    int edge_index  = 0;
    int seed;

    lna_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .pd       (pd),
        .en       (en),
        .gain_sel (gain_sel),
        .core_on  (core_on),
        .byp_on   (byp_on),
        .ready    (ready)
    );

    mode_model #(.RESET_EDGES(RESET_EDGES), .SETTLE_CLOCKS(SETTLE), .WAKE_CLOCKS(WAKE)) model (
        .clk      (clk),
        .rst_n    (rst_n),
        .pd       (pd),
        .en       (en),
        .gain_sel (gain_sel),
        .core_on  (model_core_on),
        .byp_on   (model_byp_on),
        .ready    (model_ready)
    );

    // CLK stops and restarts only in the middle of a phase, so its edges stay on the grid
    always #(PERIOD / 2) clock_wave = ~clock_wave;

    assign clk = clock_running ? clock_wave : clock_level;

    always @(posedge clk)
        edge_index = edge_index + 1;

    function automatic mode_t decode(input logic enable, input logic high);
        if (!enable)
            return OFF;
        if (high)
            return HIGH;
        return LOW;
    endfunction

    function automatic string mode_name(input mode_t mode);
        case (mode)
            OFF:     return "off";
            LOW:     return "low gain";
            default: return "high gain";
        endcase
    endfunction

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // timing helpers
    function automatic realtime edge_time(input int number);
        return FIRST_EDGE + PERIOD * (number - 1);
    endfunction

    function automatic realtime clear_of_edges(input realtime moment);
        realtime phase;
        phase = moment - FIRST_EDGE - PERIOD * $floor((moment - FIRST_EDGE) / PERIOD);
        if (phase < GUARD || phase > PERIOD - GUARD)
            return moment + 2 * GUARD;
        return moment;
    endfunction

    function automatic realtime next_edge_after(input realtime moment);
        return FIRST_EDGE + PERIOD * ($floor((moment - FIRST_EDGE) / PERIOD) + 1);
    endfunction

    task automatic wait_until(input realtime moment);
        if (moment > $realtime)
            #(moment - $realtime);
    endtask

    function automatic realtime next_phase_middle(input logic level);
        realtime middle;
        middle = FIRST_EDGE + (level ? PERIOD / 4 : -PERIOD / 4);
        return middle + PERIOD * $ceil(($realtime - middle) / PERIOD);
    endfunction

    task automatic stop_clock(input logic level);
        wait_until(next_phase_middle(level));
        clock_level   = level;
        clock_running = 1'b0;
        clock_stops++;
    endtask

    task automatic start_clock;
        if (!clock_running) begin
            wait_until(next_phase_middle(clock_level));
            clock_running = 1'b1;
        end
    endtask

    // never both controls
    // each check waits a picosecond so that every register written on the edge has
    // taken its new value
    always @(core_on or byp_on) begin
        #0.001;
        if (core_on === 1'b1 && byp_on === 1'b1)
            fail("CORE_ON and BYP_ON are both high");
    end

    // one clock of break
    realtime core_fell = -1.0e6;
    realtime byp_fell  = -1.0e6;

    always @(negedge core_on)
        core_fell = $realtime;

    always @(negedge byp_on)
        byp_fell = $realtime;

    always @(posedge core_on) begin
        #0.001;
        if ($realtime - 0.001 - byp_fell < PERIOD - 0.01)
            fail($sformatf("CORE_ON rose %0.3f ns after BYP_ON fell", $realtime - 0.001 - byp_fell));
    end

    always @(posedge byp_on) begin
        #0.001;
        if ($realtime - 0.001 - core_fell < PERIOD - 0.01)
            fail($sformatf("BYP_ON rose %0.3f ns after CORE_ON fell", $realtime - 0.001 - core_fell));
    end

    // no control of an unwritten mode
    mode_t latest_mode   = OFF;
    mode_t previous_mode = OFF;
    int    latest_edge   = 0;

    function automatic bit written_lately(input mode_t mode);
        return mode == latest_mode || (mode == previous_mode && edge_index - latest_edge < 6);
    endfunction

    always @(posedge core_on) begin
        #0.001;
        if (!written_lately(HIGH))
            fail($sformatf("CORE_ON rose after a write to %s", mode_name(latest_mode)));
    end

    always @(posedge byp_on) begin
        #0.001;
        if (!written_lately(LOW))
            fail($sformatf("BYP_ON rose after a write to %s", mode_name(latest_mode)));
    end

    // reset holds off
    always @(negedge rst_n)
        resets++;

    always @(posedge pd)
        power_downs++;

    always @(negedge rst_n or posedge clk or negedge clk or core_on or byp_on or ready) begin
        #0.001;
        if (rst_n === 1'b0 && (core_on !== 1'b0 || byp_on !== 1'b0 || ready !== 1'b0))
            fail($sformatf("reset held but CORE_ON %b, BYP_ON %b, READY %b", core_on, byp_on, ready));
    end

    // power-down holds off, and the gated clock stays still inside it
    int edges_in_power_down = 0;

    always @(posedge pd or posedge clk or negedge clk or core_on or byp_on or ready) begin
        #0.001;
        if (pd === 1'b1 && (core_on !== 1'b0 || byp_on !== 1'b0 || ready !== 1'b0))
            fail($sformatf("PD high but CORE_ON %b, BYP_ON %b, READY %b", core_on, byp_on, ready));
    end

    always @(posedge clk)
        if (pd === 1'b1)
            edges_in_power_down++;

    always @(posedge dut.gated_clk)
        if (pd !== 1'b0)
            fail("the gated clock rose while PD was high");

    // READY count and the model
    logic last_core   = 1'b0;
    logic last_byp    = 1'b0;
    logic last_ready  = 1'b0;
    bit   mismatched  = 1'b0;
    int   control_edge = 0;

    always @(negedge rst_n or posedge pd) begin
        last_core  = 1'b0;
        last_byp   = 1'b0;
        last_ready = 1'b0;
    end

    // release timing: the pin released last sets it, and PD adds the wake count
    bit      release_open   = 1'b0;
    bit      release_by_pd;
    int      release_edge;
    realtime release_time;
    mode_t   release_mode;
    int      wakes_timed    = 0;
    int      resets_timed   = 0;
    int      release_stops;
    realtime wake_shortest  = 1.0e9;
    realtime wake_longest   = 0.0;

    task automatic start_release(input bit by_pd);
        control_edge  = edge_index + (by_pd ? RESET_EDGES + WAKE : RESET_EDGES);
        release_open  = 1'b1;
        release_by_pd = by_pd;
        release_edge  = edge_index;
        release_time  = $realtime;
        release_mode  = decode(en, gain_sel);
        release_stops = clock_running ? clock_stops : -1;
    endtask

    always @(posedge rst_n)
        if (pd === 1'b0)
            start_release(1'b0);

    always @(negedge pd)
        if (rst_n === 1'b1)
            start_release(1'b1);

    always @(negedge rst_n or posedge pd)
        release_open = 1'b0;

    always @(posedge ready) begin
        int      edges;
        int      expected;
        realtime taken;
        #0.001;
        if (release_open) begin
            edges = edge_index - release_edge;
            taken = $realtime - 0.001 - release_time;
            if (release_by_pd)
                expected = release_mode == OFF ? READY_AFTER_WAKE_OFF : READY_AFTER_WAKE;
            else
                expected = release_mode == OFF ? READY_AFTER_RESET_OFF : READY_AFTER_RESET;
            if (edges != expected)
                fail($sformatf("READY rose on edge %0d after %s was released in %s, not on edge %0d",
                               edges, release_by_pd ? "PD" : "RST_N", mode_name(release_mode), expected));
            if (release_by_pd) begin
                wakes_timed++;
                // the time is read only where CLK ran throughout
                if (release_mode != OFF && release_stops == clock_stops) begin
                    wake_shortest = taken < wake_shortest ? taken : wake_shortest;
                    wake_longest  = taken > wake_longest ? taken : wake_longest;
                    if (taken > WAKE_LIMIT)
                        fail($sformatf("wake-up took %0.3f ns", taken));
                end
            end else begin
                resets_timed++;
            end
        end
        release_open = 1'b0;
    end

    always @(negedge clk) begin
        if (rst_n !== 1'b1 || pd !== 1'b0) begin
            last_core  = 1'b0;
            last_byp   = 1'b0;
            last_ready = 1'b0;
        end else begin
            if ((core_on && !last_core) || (byp_on && !last_byp))
                control_edge = edge_index;
            else if ((last_core && !core_on) || (last_byp && !byp_on))
                control_edge = edge_index + 1;

            if (ready && !last_ready && edge_index - control_edge != SETTLE)
                fail($sformatf("READY rose %0d clocks after the new control, not %0d",
                               edge_index - control_edge, SETTLE));

            last_core  = core_on;
            last_byp   = byp_on;
            last_ready = ready;
        end

        if ({core_on, byp_on, ready} !== {model_core_on, model_byp_on, model_ready}) begin
            if (!mismatched)
                fail($sformatf("CORE_ON %b BYP_ON %b READY %b where the model gives %b %b %b",
                               core_on, byp_on, ready, model_core_on, model_byp_on, model_ready));
            mismatched = 1'b1;
        end else begin
            mismatched = 1'b0;
        end
    end

    // READY fall after a write
    task automatic expect_ready_low(input int edges, input realtime written, input string from);
        int deadline;
        int resets_then;
        int power_downs_then;
        deadline         = edge_index + edges;
        resets_then      = resets;
        power_downs_then = power_downs;
        wait (edge_index >= deadline);
        @(negedge clk);
        if (resets == resets_then && power_downs == power_downs_then && ready !== 1'b0)
            fail($sformatf("READY still high %0d edges after the %s at %0.3f ns", edges, from, written));
    endtask

    // pin writes
    task automatic write_pins(input logic new_en, input logic new_gain_sel, input realtime spread,
                              input bit gain_first);
        mode_t   earlier;
        realtime first_change;
        realtime last_change;
        earlier = decode(en, gain_sel);
        if (en != new_en || gain_sel != new_gain_sel)
            release_open = 1'b0;

        first_change = $realtime;
        if (en != new_en && gain_sel != new_gain_sel && spread > 0) begin
            if (gain_first)
                gain_sel = new_gain_sel;
            else
                en = new_en;
            wait_until(clear_of_edges($realtime + spread));
        end
        if (en != new_en || gain_sel != new_gain_sel)
            writes++;
        en          = new_en;
        gain_sel    = new_gain_sel;
        last_change = $realtime;

        if (decode(en, gain_sel) != latest_mode) begin
            previous_mode = latest_mode;
            latest_mode   = decode(en, gain_sel);
            latest_edge   = edge_index;
        end

        if (rst_n && !pd && decode(en, gain_sel) != earlier) begin
            fork
                expect_ready_low(5, first_change, "write");
                expect_ready_low(4, last_change, "last pin change");
            join_none
        end
    endtask

    // settled after a long hold
    task automatic expect_settled;
        mode_t mode;
        mode = decode(en, gain_sel);
        @(negedge clk);
        if (!model_ready || model_core_on != (mode == HIGH) || model_byp_on != (mode == LOW))
            fail($sformatf("the model has not settled in %s", mode_name(mode)));
        if (ready !== 1'b1 || core_on !== (mode == HIGH) || byp_on !== (mode == LOW))
            fail($sformatf("%s written but CORE_ON %b, BYP_ON %b, READY %b after the settling time",
                           mode_name(mode), core_on, byp_on, ready));
    endtask

    // one write near an edge
    task automatic write_near_edge(input logic new_en, input logic new_gain_sel, input realtime offset,
                                   input realtime spread, input bit gain_first);
        realtime target;
        target = next_edge_after($realtime) + 2 * PERIOD;
        wait_until(target + offset - spread / 2);
        write_pins(new_en, new_gain_sel, spread, gain_first);
        wait_until(target + 20 * PERIOD + 3.0);
        expect_settled();
    endtask

    task automatic directed(input logic [1:0] from, input logic [1:0] to);
        realtime offsets[5] = '{-0.9, -0.4, -0.1, 0.1, 0.4};
        realtime spreads[3] = '{0.1, 0.4, 0.9};
        foreach (offsets[index]) begin
            write_near_edge(from[1], from[0], -7.0, 0.0, 1'b0);
            write_near_edge(to[1], to[0], offsets[index], 0.0, 1'b0);
        end
        if (from[1] != to[1] && from[0] != to[0]) begin
            foreach (spreads[index]) begin
                write_near_edge(from[1], from[0], -7.0, 0.0, 1'b0);
                write_near_edge(to[1], to[0], 0.0, spreads[index], 1'b0);
                write_near_edge(from[1], from[0], -7.0, 0.0, 1'b0);
                write_near_edge(to[1], to[0], 0.0, spreads[index], 1'b1);
            end
        end
    endtask

    // power-down cases
    // each case waits for the timed release that it sets up
    task automatic expect_timed_release(input int timed_before, input string name);
        if (wakes_timed + resets_timed != timed_before + 1)
            fail($sformatf("%s: READY was not timed from the last release", name));
    endtask

    logic [3:0] mode_pairs[6] = '{4'b0011, 4'b0010, 4'b1011, 4'b1110, 4'b1100, 4'b1000};

    task automatic power_down_after_write(input logic [1:0] from, input logic [1:0] to, input int edges,
                                          input realtime offset);
        realtime target;
        int      timed_before;
        write_near_edge(from[1], from[0], -7.0, 0.0, 1'b0);
        target = next_edge_after($realtime) + 2 * PERIOD;
        wait_until(target - 7.0);
        write_pins(to[1], to[0], 0.0, 1'b0);
        wait_until(target + edges * PERIOD + offset);
        pd = 1'b1;
        wait_until(next_edge_after($realtime) + 2 * PERIOD - offset);
        timed_before = wakes_timed + resets_timed;
        pd = 1'b0;
        wait_until(next_edge_after($realtime) + (READY_AFTER_WAKE + 1) * PERIOD + 3.0);
        expect_settled();
        expect_timed_release(timed_before, $sformatf("PD %0d edges after a write", edges));
    endtask

    task automatic power_down_clock_stopped(input logic [1:0] pins, input logic level, input bit stop_first,
                                            input bit restart_first);
        int timed_before;
        write_near_edge(pins[1], pins[0], -7.0, 0.0, 1'b0);
        wait_until(clear_of_edges($realtime + 5.3));
        if (stop_first)
            stop_clock(level);
        pd = 1'b1;
        if (!stop_first) begin
            #(3.3 * PERIOD);
            stop_clock(level);
        end
        #(7.7 * PERIOD);
        write_pins(!pins[1], !pins[0], 0.0, 1'b0);
        #(2.2 * PERIOD);
        write_pins(pins[1], pins[0], 0.0, 1'b0);
        timed_before = wakes_timed + resets_timed;
        if (restart_first) begin
            start_clock();
            wait_until(clear_of_edges($realtime + 3.3 * PERIOD));
            pd = 1'b0;
        end else begin
            #(2.9 * PERIOD);
            pd = 1'b0;
            #(4.1 * PERIOD);
            start_clock();
        end
        wait_until(next_edge_after($realtime) + (READY_AFTER_WAKE + 1) * PERIOD + 3.0);
        expect_settled();
        expect_timed_release(timed_before, $sformatf("CLK stopped %s while PD was high", level ? "high" : "low"));
    endtask

    // events, first in the low bits: 0 PD rises, 1 PD falls, 2 RST_N falls, 3 RST_N rises
    logic [7:0] release_orders[6] = '{8'b11_10_01_00, 8'b11_01_10_00, 8'b01_11_10_00,
                                      8'b11_01_00_10, 8'b01_11_00_10, 8'b01_00_11_10};
    realtime    short_gap = 0.45;
    realtime    long_gap  = 3.3;

    task automatic release_order(input logic [7:0] events, input realtime first_gap, input realtime last_gap,
                                 input logic [1:0] pins);
        int timed_before;
        write_near_edge(pins[1], pins[0], -7.0, 0.0, 1'b0);
        wait_until(clear_of_edges($realtime + 4.1));
        timed_before = wakes_timed + resets_timed;
        for (int index = 0; index < 4; index++) begin
            if (index == 1 || index == 2)
                wait_until(clear_of_edges($realtime + first_gap * PERIOD));
            else if (index == 3)
                wait_until(clear_of_edges($realtime + last_gap * PERIOD));
            case (events[2 * index +: 2])
                2'd0:    pd    = 1'b1;
                2'd1:    pd    = 1'b0;
                2'd2:    rst_n = 1'b0;
                default: rst_n = 1'b1;
            endcase
        end
        wait_until(next_edge_after($realtime) + (READY_AFTER_WAKE + 1) * PERIOD + 3.0);
        expect_settled();
        expect_timed_release(timed_before, $sformatf("release order %b", events));
    endtask

    // random writes and resets
    function automatic int pick(input int low, input int high);
        return $dist_uniform(seed, low, high);
    endfunction

    task automatic random_reset;
        wait_until(clear_of_edges($realtime + pick(0, 24999) / 1000.0));
        rst_n = 1'b0;
        if (pick(0, 1)) begin
            #(pick(100, 20000) / 1000.0);
            write_pins(pick(0, 1), pick(0, 1), 0.0, 1'b0);
        end
        wait_until(clear_of_edges($realtime + pick(300, 80000) / 1000.0));
        rst_n = 1'b1;
        #(pick(0, 15) * PERIOD);
    endtask

    // power-down at a random moment: CLK may stop, the pins may move, and RST_N may
    // overlap it in any order
    task automatic random_power_down;
        bit stopped;
        stopped = 1'b0;
        wait_until(clear_of_edges($realtime + pick(0, 24999) / 1000.0));
        pd = 1'b1;
        if (pick(0, 2) == 0) begin
            #(pick(0, 40000) / 1000.0);
            stop_clock(pick(0, 1));
            stopped = 1'b1;
        end
        if (pick(0, 1)) begin
            #(pick(100, 60000) / 1000.0);
            write_pins(pick(0, 1), pick(0, 1), 0.0, 1'b0);
        end
        if (pick(0, 3) == 0) begin
            wait_until(clear_of_edges($realtime + pick(100, 40000) / 1000.0));
            rst_n = 1'b0;
            if (pick(0, 1)) begin
                wait_until(clear_of_edges($realtime + pick(100, 40000) / 1000.0));
                rst_n = 1'b1;
            end
        end
        if (stopped && pick(0, 1)) begin
            start_clock();
            stopped = 1'b0;
        end
        wait_until(clear_of_edges($realtime + pick(300, 80000) / 1000.0));
        pd = 1'b0;
        if (stopped) begin
            #(pick(0, 60000) / 1000.0);
            start_clock();
        end
        if (rst_n !== 1'b1) begin
            wait_until(clear_of_edges($realtime + pick(0, 200000) / 1000.0));
            rst_n = 1'b1;
        end

        // a write inside the wake count
        if (pick(0, 1)) begin
            #(pick(0, 8) * PERIOD + pick(0, 24999) / 1000.0);
            wait_until(clear_of_edges($realtime));
            write_pins(pick(0, 1), pick(0, 1), 0.0, 1'b0);
        end
        #((WAKE + pick(0, 15)) * PERIOD);
    endtask

    task automatic random_writes(input int start_seed, input bit with_power_down);
        logic [1:0] pins;
        realtime    spread;
        realtime    next_write;
        int         hold;
        seed = start_seed;
        repeat (WRITES) begin
            if (pick(0, 39) == 0)
                random_reset();
            if (with_power_down && pick(0, 14) == 0)
                random_power_down();

            do
                pins = pick(0, 3);
            while (pins == {en, gain_sel});
            spread = pick(0, 1) ? 0.0 : pick(1, 900) / 1000.0;
            wait_until(clear_of_edges($realtime));
            write_pins(pins[1], pins[0], spread, pick(0, 1));

            // short holds land in the settling of the mode before
            hold = pick(0, 9) < 4 ? pick(3, 11) : pick(15, 24);
            next_write = clear_of_edges($realtime + hold * PERIOD + pick(0, 24999) / 1000.0);
            if (hold >= 15) begin
                wait_until(next_write - PERIOD);
                expect_settled();
            end
            wait_until(next_write);
        end
    endtask

    initial begin
        // reset with the pins moving
        #0.5 rst_n = 1'b0;
        #2.6 write_pins(1'b1, 1'b0, 0.0, 1'b0);
        #30.0 write_pins(1'b1, 1'b1, 0.0, 1'b0);
        wait_until(edge_time(4) + 7.3);
        rst_n = 1'b1;
        wait_until(edge_time(30) + 3.0);
        expect_settled();

        // one-write cases around a clock edge
        directed(2'b01, 2'b10);
        directed(2'b00, 2'b10);
        directed(2'b00, 2'b11);
        directed(2'b01, 2'b11);
        directed(2'b10, 2'b11);
        directed(2'b11, 2'b10);
        directed(2'b11, 2'b00);
        directed(2'b11, 2'b01);
        directed(2'b10, 2'b00);
        directed(2'b10, 2'b01);

        random_writes(1, 1'b0);
        random_writes(20250, 1'b0);
        random_writes(77, 1'b0);

        // power-down against a write, from the synchroniser to READY
        foreach (mode_pairs[index])
            for (int edges = 0; edges <= 14; edges++) begin
                power_down_after_write(mode_pairs[index][3:2], mode_pairs[index][1:0], edges, 0.4);
                power_down_after_write(mode_pairs[index][3:2], mode_pairs[index][1:0], edges, -0.1);
            end

        // CLK stopped high and low, restarted before and after PD falls
        for (int pins = 0; pins < 4; pins++)
            for (int level = 0; level < 2; level++) begin
                power_down_clock_stopped(pins, level, 1'b0, 1'b1);
                power_down_clock_stopped(pins, level, 1'b0, 1'b0);
                power_down_clock_stopped(pins, level, 1'b1, 1'b1);
                power_down_clock_stopped(pins, level, 1'b1, 1'b0);
            end

        // PD against RST_N in each order of their edges, with long and short gaps
        foreach (release_orders[order])
            for (int pins = 0; pins < 4; pins++) begin
                release_order(release_orders[order], long_gap, long_gap, pins);
                release_order(release_orders[order], short_gap, short_gap, pins);
                release_order(release_orders[order], long_gap, short_gap, pins);
                release_order(release_orders[order], short_gap, long_gap, pins);
            end

        random_writes(5, 1'b1);
        random_writes(4242, 1'b1);
        random_writes(31337, 1'b1);

        wait_until($realtime + 30 * PERIOD);
        if (edges_in_power_down == 0)
            fail("no CLK edge fell inside a power-down");
        $display("%0d pin writes, %0d resets, %0d power-downs, %0d clock edges, %0d of them in power-down",
                 writes, resets, power_downs, edge_index, edges_in_power_down);
        $display("%0d wake-ups and %0d reset releases timed to READY", wakes_timed, resets_timed);
        $display("wake-up to READY with high or low gain selected: %0.3f to %0.3f ns",
                 wake_shortest, wake_longest);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
