`timescale 1ns / 1ps

module mode_model #(
    parameter int SYNC_EDGES    = 2,
    parameter int RESET_EDGES   = 2,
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

    typedef enum logic [1:0] {OFF, LOW, HIGH} mode_t;

    localparam int DEPTH = 8;

    mode_t seen [DEPTH];
    mode_t mode;
    int    edges;
    int    changed_at;
    bit    changed;
    logic  after_power_down;
    int    release_edges;
    int    since;

    function automatic mode_t decode(input logic enable, input logic high);
        if (!enable)
            return OFF;
        if (high)
            return HIGH;
        return LOW;
    endfunction

    function automatic mode_t seen_at(input int edge_number);
        if (edge_number < 1)
            return OFF;
        return seen[edge_number % DEPTH];
    endfunction

    // the pin released last sets the release: PD adds the wake count
    always @(posedge rst_n or posedge pd)
        after_power_down <= pd;

    assign release_edges = after_power_down ? RESET_EDGES + WAKE_CLOCKS : RESET_EDGES;

    // the sequencer leaves reset release_edges edges after the release, and that
    // edge stands for the off mode's control edge
    always @(posedge clk or negedge rst_n or posedge pd)
        if (!rst_n || pd) begin
            edges   <= 0;
            mode    <= OFF;
            changed <= 1'b0;
        end else begin
            seen[(edges + 1) % DEPTH] <= decode(en, gain_sel);
            edges <= edges + 1;
            if (edges + 1 > release_edges
                    && seen_at(edges + 1 - SYNC_EDGES) == seen_at(edges - SYNC_EDGES)
                    && seen_at(edges + 1 - SYNC_EDGES) != mode) begin
                mode       <= seen_at(edges + 1 - SYNC_EDGES);
                changed_at <= edges + 1;
                changed    <= 1'b1;
            end
        end

    // every output follows from the accepted mode and the edges since its acceptance:
    // one clock of break, then the new control, then READY
    assign since   = edges - (changed ? changed_at : release_edges - 1);
    assign core_on = mode == HIGH && since >= 1;
    assign byp_on  = mode == LOW && since >= 1;
    assign ready   = since >= 1 + SETTLE_CLOCKS;

endmodule
