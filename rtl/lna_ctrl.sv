`timescale 1ns / 1ps

module lna_ctrl #(
    parameter int SETTLE_CLOCKS = 8,
    parameter int WAKE_CLOCKS   = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    input  logic en,
    input  logic gain_sel,
    output logic core_on,
    output logic byp_on,
    output logic ready
);

    localparam logic [1:0] MODE_OFF  = 2'b00;
    localparam logic [1:0] MODE_LOW  = 2'b01;
    localparam logic [1:0] MODE_HIGH = 2'b10;

    localparam logic [1:0] PHASE_BREAK  = 2'b00;
    localparam logic [1:0] PHASE_SETTLE = 2'b01;
    localparam logic [1:0] PHASE_DONE   = 2'b10;

    localparam int COUNT_WIDTH = $clog2(SETTLE_CLOCKS + 1);
    // one bit at least, so that a wake count of 0 still builds
    localparam int WAKE_WIDTH  = $clog2(WAKE_CLOCKS + 2);

    logic       gated_clk;
    logic       clear_n;
    logic       from_power_down;
    logic [WAKE_WIDTH-1:0] wake_count;
    logic       wake_done;
    logic [1:0] reset_sync;
    logic       sequencer_rst_n;
    logic [1:0] pins_meta;
    logic [1:0] pins_sync;
    logic [1:0] sample;
    logic [1:0] sample_last;
    logic [1:0] accepted;
    logic [1:0] requested;
    logic [1:0] phase;
    logic [COUNT_WIDTH-1:0] count;

    // clock gate
    // PD stops CLK at the IP's input with an AND, so that with PD high no cell behind it toggles: the
    // kit's latch-based gate alone would turn its two clock inverters over at every edge, about
    // 0.6 uA at 40 MHz and ff_hot. CLK drives the AND's upper NMOS, which moves no node to VDD_LV
    // while PD is high. The latch-based gate behind it keeps every pulse whole: its enable follows
    // PD two gates after the AND, so when PD falls with CLK high the stopped clock rises first, the
    // latch closes on the old enable and the gated clock waits for the next full pulse. When PD rises
    // with CLK high the AND cuts the pulse short while PD resets every flop. The cells are
    // instantiated by name so that synthesis keeps them.
    logic pd_b;
    logic clock_in;
    logic gate_late_1;
    logic gate_late;

    sg13g2_inv_1 pd_inverter (
        .A (pd),
        .Y (pd_b)
    );

    sg13g2_and2_1 clock_stop (
        .A (clk),
        .B (pd_b),
        .X (clock_in)
    );

    sg13g2_and2_1 gate_delay_1 (
        .A (pd_b),
        .B (pd_b),
        .X (gate_late_1)
    );

    sg13g2_and2_1 gate_delay_2 (
        .A (gate_late_1),
        .B (gate_late_1),
        .X (gate_late)
    );

    sg13g2_lgcp_1 clock_gate (
        .CLK  (clock_in),
        .GATE (gate_late),
        .GCLK (gated_clk)
    );

    assign clear_n = rst_n && !pd;

    // last release
    // set while PD is high and cleared when RST_N rises with PD low, so the wake count runs
    // only when PD is released last. RST_N clocks it because the gated clock is stopped
    // while PD is high, which is when the order has to be recorded
    always_ff @(posedge rst_n or posedge pd)
        if (pd)
            from_power_down <= 1'b1;
        else
            from_power_down <= 1'b0;

    // reset and wake synchroniser
    assign wake_done = wake_count == WAKE_WIDTH'(WAKE_CLOCKS);

    always_ff @(posedge gated_clk or negedge clear_n)
        if (!clear_n) begin
            reset_sync <= 2'b00;
            wake_count <= '0;
        end else begin
            reset_sync <= {reset_sync[0] && (!from_power_down || wake_done), 1'b1};
            if (reset_sync[0] && !wake_done)
                wake_count <= wake_count + 1'b1;
        end

    assign sequencer_rst_n = reset_sync[1];

    // pin synchroniser and filter
    // clear this chain with RST_N and PD directly rather than through the synchroniser:
    // it then samples the pins while the sequencer waits out the synchroniser
    always_ff @(posedge gated_clk or negedge clear_n)
        if (!clear_n) begin
            pins_meta   <= 2'b00;
            pins_sync   <= 2'b00;
            sample_last <= MODE_OFF;
        end else begin
            pins_meta   <= {en, gain_sel};
            pins_sync   <= pins_meta;
            sample_last <= sample;
        end

    assign sample    = !pins_sync[1] ? MODE_OFF : pins_sync[0] ? MODE_HIGH : MODE_LOW;
    assign requested = sample == sample_last ? sample : accepted;

    // mode sequencer
    always_ff @(posedge gated_clk or negedge sequencer_rst_n)
        if (!sequencer_rst_n) begin
            accepted <= MODE_OFF;
            phase    <= PHASE_SETTLE;
            count    <= '0;
            core_on  <= 1'b0;
            byp_on   <= 1'b0;
            ready    <= 1'b0;
        end else begin
            accepted <= requested;

            if (requested != accepted) begin
                core_on <= 1'b0;
                byp_on  <= 1'b0;
                ready   <= 1'b0;
                phase   <= PHASE_BREAK;
            end else begin
                case (phase)
                    PHASE_BREAK: begin
                        core_on <= requested == MODE_HIGH;
                        byp_on  <= requested == MODE_LOW;
                        count   <= '0;
                        phase   <= PHASE_SETTLE;
                    end

                    PHASE_SETTLE:
                        if (count == COUNT_WIDTH'(SETTLE_CLOCKS - 1)) begin
                            ready <= 1'b1;
                            phase <= PHASE_DONE;
                        end else begin
                            count <= count + 1'b1;
                        end

                    default: ;
                endcase
            end
        end

endmodule
