`timescale 1ns / 1ps

module logic_tb;

    localparam realtime PERIOD      = 25.0;
    localparam realtime FIRST_EDGE  = 12.5;
    localparam realtime GUARD       = 0.02;
    localparam int      SETTLE      = 8;
    localparam int      RESET_EDGES = 2;
    localparam int      WRITES      = 300;

    typedef enum logic [1:0] {OFF, LOW, HIGH} mode_t;

    logic clk      = 1'b0;
    logic rst_n    = 1'b1;
    logic en       = 1'b0;
    logic gain_sel = 1'b0;
    logic core_on;
    logic byp_on;
    logic ready;
    logic model_core_on;
    logic model_byp_on;
    logic model_ready;

    int failures   = 0;
    int writes     = 0;
    int resets     = 0;
    int edge_index = 0;
    int seed;

    lna_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .gain_sel (gain_sel),
        .core_on  (core_on),
        .byp_on   (byp_on),
        .ready    (ready)
    );

    mode_model #(.RESET_EDGES(RESET_EDGES), .SETTLE_CLOCKS(SETTLE)) model (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .gain_sel (gain_sel),
        .core_on  (model_core_on),
        .byp_on   (model_byp_on),
        .ready    (model_ready)
    );

    always #(PERIOD / 2) clk = ~clk;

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

    task automatic wait_until(input realtime moment);
        if (moment > $realtime)
            #(moment - $realtime);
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

    always @(negedge rst_n or posedge clk or negedge clk or core_on or byp_on or ready) begin
        #0.001;
        if (rst_n === 1'b0 && (core_on !== 1'b0 || byp_on !== 1'b0 || ready !== 1'b0))
            fail($sformatf("reset held but CORE_ON %b, BYP_ON %b, READY %b", core_on, byp_on, ready));
    end

    // READY count and the model
    logic last_core   = 1'b0;
    logic last_byp    = 1'b0;
    logic last_ready  = 1'b0;
    bit   mismatched  = 1'b0;
    int   control_edge = 0;

    always @(negedge rst_n) begin
        last_core  = 1'b0;
        last_byp   = 1'b0;
        last_ready = 1'b0;
    end

    always @(posedge rst_n)
        control_edge = edge_index + RESET_EDGES;

    always @(negedge clk) begin
        if (rst_n !== 1'b1) begin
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
        deadline    = edge_index + edges;
        resets_then = resets;
        wait (edge_index >= deadline);
        @(negedge clk);
        if (resets == resets_then && ready !== 1'b0)
            fail($sformatf("READY still high %0d edges after the %s at %0.3f ns", edges, from, written));
    endtask

    // pin writes
    task automatic write_pins(input logic new_en, input logic new_gain_sel, input realtime spread,
                              input bit gain_first);
        mode_t   earlier;
        realtime first_change;
        realtime last_change;
        earlier = decode(en, gain_sel);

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

        if (rst_n && decode(en, gain_sel) != earlier) begin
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
        int target;
        target = edge_index + 3;
        wait_until(edge_time(target) + offset - spread / 2);
        write_pins(new_en, new_gain_sel, spread, gain_first);
        wait_until(edge_time(target + 20) + 3.0);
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

    task automatic random_writes(input int start_seed);
        logic [1:0] pins;
        realtime    spread;
        realtime    next_write;
        int         hold;
        seed = start_seed;
        repeat (WRITES) begin
            if (pick(0, 39) == 0)
                random_reset();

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

        random_writes(1);
        random_writes(20250);
        random_writes(77);

        wait_until($realtime + 30 * PERIOD);
        $display("%0d pin writes, %0d resets, %0d clock edges", writes, resets, edge_index);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
