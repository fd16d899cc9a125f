`timescale 1ns / 1ps

module reset_tb;

    localparam realtime PERIOD = 25.0;
    localparam int      PULSES = 400;

    logic clk      = 1'b0;
    bit   clock_running = 1'b1;
    logic rst_n    = 1'b1;
    logic pd       = 1'b0;
    logic en       = 1'b0;
    logic gain_sel = 1'b0;
    logic core_on;
    logic byp_on;
    logic ready;

    int  unknown_outputs = 0;
    int  failures        = 0;
    int  seed            = 5;
    bit  checking        = 1'b0;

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

    always #(PERIOD / 2)
        if (clock_running)
            clk = ~clk;

    function automatic int pick(input int low, input int high);
        return $dist_uniform(seed, low, high);
    endfunction

    // a pin is undriven or known while reset is held, and known after
    function automatic logic held_pin;
        case (pick(0, 3))
            0:       return 1'bx;
            1:       return 1'bz;
            default: return pick(0, 1);
        endcase
    endfunction

    always @(posedge clk or negedge clk or core_on or byp_on or ready or rst_n or pd) begin
        #0.001;
        if (checking) begin
            // $isunknown reads every value as unknown in this Icarus
            if ((^{core_on, byp_on, ready}) === 1'bx) begin
                unknown_outputs++;
                $display("UNKNOWN at %0.3f ns: CORE_ON %b, BYP_ON %b, READY %b", $realtime, core_on,
                         byp_on, ready);
            end else if (!rst_n && {core_on, byp_on, ready} != 3'b000) begin
                failures++;
                $display("FAIL at %0.3f ns: reset held but CORE_ON %b, BYP_ON %b, READY %b", $realtime,
                         core_on, byp_on, ready);
            end else if (pd && {core_on, byp_on, ready} != 3'b000) begin
                failures++;
                $display("FAIL at %0.3f ns: PD high but CORE_ON %b, BYP_ON %b, READY %b", $realtime,
                         core_on, byp_on, ready);
            end
        end
    end

    task automatic pause(input int low_ps, input int high_ps);
        #(pick(low_ps, high_ps) / 1000.0);
    endtask

    initial begin
        // power-up with no reset yet, where the outputs may be unknown
        pause(0, 60000);
        en       = pick(0, 1);
        gain_sel = pick(0, 1);
        pause(0, 40000);

        repeat (PULSES) begin
            rst_n = 1'b0;
            #0.0005 checking = 1'b1;
            repeat (pick(0, 3)) begin
                en       = held_pin();
                gain_sel = held_pin();
                pause(100, 30000);
            end
            pause(200, 20000);

            en       = pick(0, 1);
            gain_sel = pick(0, 1);
            pause(0, 3000);
            rst_n = 1'b1;

            repeat (pick(0, 6)) begin
                pause(1000, 400000);
                en       = pick(0, 1);
                gain_sel = pick(0, 1);
            end
            pause(0, 400000);
        end

        // power-down pulses, RST_N now and then inside or across them, CLK stopped now and then
        repeat (PULSES) begin
            pd = 1'b1;
            if (pick(0, 2) == 0)
                rst_n = 1'b0;
            repeat (pick(0, 3)) begin
                en       = held_pin();
                gain_sel = held_pin();
                pause(100, 30000);
            end
            if (pick(0, 2) == 0) begin
                clock_running = 1'b0;
                pause(1000, 200000);
                clock_running = 1'b1;
            end
            pause(200, 20000);
            if (pick(0, 1))
                rst_n = 1'b1;

            en       = pick(0, 1);
            gain_sel = pick(0, 1);
            pause(0, 3000);
            pd = 1'b0;
            if (!rst_n) begin
                pause(0, 60000);
                rst_n = 1'b1;
            end

            repeat (pick(0, 6)) begin
                pause(1000, 400000);
                en       = pick(0, 1);
                gain_sel = pick(0, 1);
            end
            pause(0, 400000);
        end

        $display("%0d reset pulses, %0d power-down pulses", PULSES, PULSES);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
