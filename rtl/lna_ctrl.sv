`timescale 1ns / 1ps

module lna_ctrl #(
    parameter int SETTLE_CLOCKS = 8
) (
    input  logic clk,
    input  logic rst_n,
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

    // reset synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign sequencer_rst_n = reset_sync[1];

    // pin synchroniser and filter
    // clear this chain with the raw reset rather than the synchronised one: it
    // then samples the pins while the sequencer waits out the synchroniser
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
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
    always_ff @(posedge clk or negedge sequencer_rst_n)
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
