// reset_tb: rom_ctrl's outputs must all be known from the moment RST_N asserts, whatever A, SPEED and CLK do
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real SAMPLE_NS = 0.5;
    localparam real SETTLE_NS = 0.001;

    logic       CLK;
    logic       RST_N;
    logic [3:0] A;
    logic       SPEED;
    logic [3:0] ADDR, ADDR_N;
    logic       FAST, RESET_N;

    rom_ctrl u_ctrl (.CLK, .RST_N, .A, .SPEED, .ADDR, .ADDR_N, .FAST, .RESET_N);

    int unknowns, samples;
    bit in_reset, clock_on;

    // every output bit that is X or Z counts, at each sample while RST_N is low
    task automatic sample;
        logic [9:0] outputs;
        outputs = {ADDR, ADDR_N, FAST, RESET_N};
        samples++;
        for (int i = 0; i < 10; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknowns++;
        if ($isunknown(outputs))
            $display("unknown at %0.3f ns: ADDR %b ADDR_N %b FAST %b RESET_N %b", $realtime, ADDR, ADDR_N, FAST, RESET_N);
    endtask

    always #SAMPLE_NS if (in_reset) sample();
    always @(CLK) if (in_reset) #SETTLE_NS if (in_reset) sample();

    always @(RST_N) begin
        in_reset = 1'b0;
        if (RST_N === 1'b0) #SETTLE_NS in_reset = RST_N === 1'b0;
    end

    always begin
        wait (clock_on);
        #(PERIOD_NS / 2.0) if (clock_on) CLK = ~CLK;
    end

    task automatic run_clean(int cycles);
        for (int i = 0; i < cycles; i++) begin
            A = i;
            SPEED = i % 2;
            #(PERIOD_NS);
        end
    endtask

    initial begin
        unknowns = 0;
        samples = 0;
        in_reset = 1'b0;
        clock_on = 1'b0;

        // power-up: clock stopped low, inputs unknown, then reset
        CLK = 1'b0;
        A = 'x;
        SPEED = 1'bx;
        RST_N = 1'bx;
        #2 RST_N = 1'b0;
        #50;

        // the clock starts with reset still held and the inputs unknown
        clock_on = 1'b1;
        #(10 * PERIOD_NS);

        // reset asserted in the high phase, the low phase and on a rising edge, with the inputs
        // going unknown together with it
        for (int phase = 0; phase < 3; phase++) begin
            RST_N = 1'b1;
            run_clean(4);
            @(posedge CLK);
            #(phase == 0 ? PERIOD_NS / 4.0 : phase == 1 ? 3.0 * PERIOD_NS / 4.0 : PERIOD_NS);
            A = 'x;
            SPEED = 1'bx;
            RST_N = 1'b0;
            #(6 * PERIOD_NS);
        end

        // reset asserted with the clock stopped high, then low
        for (int level = 1; level >= 0; level--) begin
            RST_N = 1'b1;
            run_clean(4);
            wait (CLK === !level[0]);
            wait (CLK === level[0]);
            clock_on = 1'b0;
            #(PERIOD_NS / 4.0);
            A = 'x;
            SPEED = 1'bx;
            RST_N = 1'b0;
            #50;
            clock_on = 1'b1;
            #(4 * PERIOD_NS);
        end

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
