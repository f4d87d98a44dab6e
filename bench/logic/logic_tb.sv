// logic_tb: self-checking bench of rom_ctrl and the real-number model, as a system would use kousa
`timescale 1ns / 1ps

module logic_tb;

    localparam real FAST_NS = 10.0;
    localparam real LV_NS = 20.0;
    // least periods of the datasheet, fast mode at ss and 125 C, low-voltage mode at ss_cold
    localparam real LEAST_FAST_NS = 7.59;
    localparam real LEAST_LV_NS = 13.00;
    localparam real SETTLE_NS = 0.001;
    localparam real NEAR_NS = 0.1;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic [3:0] A;
    logic       SPEED;
    logic [3:0] ADDR, ADDR_N;
    logic       FAST, RESET_N;
    logic [7:0] DOUT;

    rom_ctrl u_ctrl (.CLK, .RST_N, .A, .SPEED, .ADDR, .ADDR_N, .FAST, .RESET_N);
    kousa_model u_model (.CLK, .RESET_N, .FAST, .ADDR, .ADDR_N, .DOUT);

    logic [7:0] image [16];
    int failures, checks;

    task automatic check(bit ok, string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    // expectations, from the pins and the image alone

    int falls_since_release;
    bit ever_reset, read_open, read_changed, read_outside, outside_datasheet, dout_known;
    logic [3:0] read_address;
    logic [7:0] read_word;
    logic sampled_ready;
    logic [3:0] sampled_a;
    logic sampled_speed;
    int expected_reads, reads_before;

    always @(negedge CLK) falls_since_release++;
    always @(posedge RST_N) falls_since_release = 0;

    // The synchroniser asserts with RST_N and releases on the second falling edge after it.
    always @(RST_N) begin
        #SETTLE_NS;
        if (RST_N === 1'b0) begin
            ever_reset = 1'b1;
            check(RESET_N === 1'b0 && ADDR === 4'h0 && ADDR_N === 4'hF && FAST === 1'b0,
                  $sformatf("reset not taken at once: RESET_N %b ADDR %h ADDR_N %h FAST %b", RESET_N, ADDR, ADDR_N, FAST));
            check(DOUT === 8'h00, $sformatf("DOUT %h in reset, not 00", DOUT));
        end
    end

    always @(posedge RESET_N)
        check(CLK === 1'b0 && falls_since_release == 2 && RST_N === 1'b1,
              $sformatf("RESET_N rose with CLK %b, %0d falling edges after the release", CLK, falls_since_release));

    always @(negedge RESET_N) read_open = 1'b0;

    // each rising edge: the last read ends, a new one starts if reset has let go
    always @(posedge CLK) begin
        if (read_open) begin
            if (read_outside)
                check(DOUT === 8'hxx, $sformatf("read of word %0d outside the datasheet gave DOUT %h, not X", read_address, DOUT));
            else
                check(DOUT === read_word, $sformatf("word %0d read %h, expected %h", read_address, DOUT, read_word));
        end
        if (dout_known && !read_outside) check(!$isunknown(DOUT), $sformatf("DOUT %h unknown", DOUT));

        sampled_ready = RST_N === 1'b1 && falls_since_release >= 2;
        sampled_a = A;
        sampled_speed = SPEED;
        check(RESET_N === sampled_ready, $sformatf("RESET_N %b at the rising edge, expected %b", RESET_N, sampled_ready));
        read_open = sampled_ready;
        read_changed = 1'b0;
        read_outside = outside_datasheet;
        outside_datasheet = 1'b0;
        if (sampled_ready) begin
            read_address = sampled_a;
            read_word = image[sampled_a];
            expected_reads++;
        end

        #SETTLE_NS;
        if (sampled_ready)
            check(ADDR === sampled_a && FAST === sampled_speed,
                  $sformatf("registers ADDR %h FAST %b, expected %h %b", ADDR, FAST, sampled_a, sampled_speed));
        else if (ever_reset)
            check(ADDR === 4'h0 && FAST === 1'b0, $sformatf("registers ADDR %h FAST %b in reset", ADDR, FAST));
        if (ever_reset) check(ADDR_N === ~ADDR, $sformatf("ADDR_N %h against ADDR %h", ADDR_N, ADDR));
        check(u_model.reads - reads_before == int'(sampled_ready),
              $sformatf("model made %0d reads at this edge, expected %0d", u_model.reads - reads_before, sampled_ready));
        reads_before = u_model.reads;
    end

    always @(negedge CLK) begin
        #SETTLE_NS;
        if (ever_reset) check(ADDR_N === ~ADDR, $sformatf("ADDR_N %h against ADDR %h", ADDR_N, ADDR));
    end

    // DOUT moves to 0 with reset, and otherwise once a read, with that read's word
    always @(DOUT) begin
        if (RESET_N === 1'b0)
            check(DOUT === 8'h00, $sformatf("DOUT %h in reset", DOUT));
        else if (!read_open || read_changed)
            check(1'b0, $sformatf("DOUT changed to %h outside a read's access", DOUT));
        else begin
            read_changed = 1'b1;
            if (read_outside)
                check(DOUT === 8'hxx, $sformatf("DOUT %h for a read outside the datasheet", DOUT));
            else begin
                check(DOUT === read_word, $sformatf("word %0d resolved to %h, expected %h", read_address, DOUT, read_word));
                dout_known = 1'b1;
            end
        end
    end

    // The expected words are read here apart from the model, so a loader fault shows as wrong words.
    task automatic load_image(string path);
        int file, words, value;
        string line;
        file = $fopen(path, "r");
        words = 0;
        while (file != 0 && $fgets(line, file))
            if ($sscanf(line, "%h", value) == 1) begin
                if (words < 16) image[words] = value;
                words++;
            end
        check(words == 16, $sformatf("%0d words in %s", words, path));
    endtask

    // stimulus

    // One cycle from a falling edge: the inputs change there, CLK rises half a period later and
    // falls after another half.
    task automatic cycle(real period_ns, logic [3:0] address, logic speed);
        A = address;
        SPEED = speed;
        #(period_ns / 2.0) CLK = 1'b1;
        #(period_ns / 2.0) CLK = 1'b0;
    endtask

    function automatic real mode_ns(logic speed);
        return speed ? FAST_NS : LV_NS;
    endfunction

    task automatic read_all(real period_ns, logic speed);
        int tail [5] = '{15, 0, 10, 5, 7};
        for (int word = 0; word < 16; word++) cycle(period_ns, word, speed);
        foreach (tail[i]) cycle(period_ns, tail[i], speed);
    endtask

    task automatic reset_after(real delay_ns, logic level);
        fork
            #(delay_ns) RST_N = level;
        join_none
    endtask

    // cycles whose inputs keep changing, for reset and its release
    int seed = 11;

    task automatic random_cycles(real period_ns, int cycles);
        for (int i = 0; i < cycles; i++) cycle(period_ns, $random(seed), $random(seed));
    endtask

    initial begin
        string image_path;

        failures = 0;
        checks = 0;
        expected_reads = 0;
        reads_before = 0;
        if (!$value$plusargs("model_image=%s", image_path)) image_path = "rom/image.hex";
        load_image(image_path);

        // power-up with unknown inputs, then reset while the clock runs
        A = 'x;
        SPEED = 1'bx;
        #1 RST_N = 1'b0;
        #4;
        random_cycles(LV_NS, 3);

        // release 100 ps before a falling edge, every word in low-voltage mode
        reset_after(LV_NS - NEAR_NS, 1'b1);
        cycle(LV_NS, 4'd3, 1'b0);
        cycle(LV_NS, 4'd6, 1'b0);
        read_all(LV_NS, 1'b0);

        // fast mode; the last low-voltage read still gets 15 ns, its own high half and a fast low half
        read_all(FAST_NS, 1'b1);

        // SPEED changed between reads
        for (int i = 0; i < 16; i++) cycle(mode_ns(i % 2), 15 - i, i % 2);
        for (int i = 0; i < 8; i++) cycle(mode_ns(i / 2 % 2), 3 * i % 16, i / 2 % 2);

        // RST_N asserted 1 ns into a fast read, released 100 ps after a rising edge
        cycle(FAST_NS, 4'd9, 1'b1);
        reset_after(FAST_NS / 2.0 + 1.0, 1'b0);
        cycle(FAST_NS, 4'd10, 1'b1);
        random_cycles(FAST_NS, 3);
        reset_after(FAST_NS / 2.0 + NEAR_NS, 1'b1);
        random_cycles(FAST_NS, 2);
        for (int i = 0; i < 4; i++) cycle(FAST_NS, 4'd13 - i, 1'b1);

        // RST_N asserted 2 ns into a low-voltage read, released 100 ps before a rising edge
        reset_after(LV_NS / 2.0 + 2.0, 1'b0);
        cycle(LV_NS, 4'd1, 1'b0);
        random_cycles(LV_NS, 2);
        reset_after(LV_NS / 2.0 - NEAR_NS, 1'b1);
        random_cycles(LV_NS, 2);
        for (int i = 0; i < 4; i++) cycle(LV_NS, 4'd2 + i, 1'b0);

        // RST_N asserted after a read resolved, released 100 ps after a falling edge
        reset_after(LV_NS / 2.0 + 8.0, 1'b0);
        cycle(LV_NS, 4'd7, 1'b0);
        random_cycles(LV_NS, 2);
        reset_after(NEAR_NS, 1'b1);
        random_cycles(LV_NS, 2);
        for (int i = 0; i < 4; i++) cycle(LV_NS, 4'd8 + i, 1'b0);

        // the datasheet's least periods; a fast read in a 20 ns cycle lets the last low-voltage read
        // finish its 13 ns
        for (int i = 0; i < 8; i++) cycle(LEAST_LV_NS, 4'd15 - i, 1'b0);
        cycle(LV_NS, 4'd0, 1'b1);
        for (int i = 0; i < 8; i++) cycle(LEAST_FAST_NS, 4'd3 * i + 1, 1'b1);

        // clock stopped, DOUT holds
        #200;
        for (int i = 0; i < 4; i++) cycle(FAST_NS, 4'd5 * i, 1'b1);

        // One rising edge 6.5 ns after a fast read, inside its self-timed cycle: the model must give
        // X for that read alone. The next cycle is long, so the edge after it is inside the datasheet.
        cycle(FAST_NS, 4'd12, 1'b1);
        outside_datasheet = 1'b1;
        cycle(3.0, 4'd13, 1'b1);
        cycle(14.0, 4'd14, 1'b1);
        for (int i = 0; i < 4; i++) cycle(FAST_NS, 4'd7 - i, 1'b1);

        // the last read resolves with the clock stopped
        #(LV_NS);
        check(read_open && DOUT === read_word, $sformatf("last read, word %0d, gave %h", read_address, DOUT));
        check(u_model.early_edges == 1, $sformatf("model counted %0d early edges, expected 1", u_model.early_edges));
        check(u_model.reads - u_model.resolved_reads == 2,
              $sformatf("%0d reads abandoned, expected the two cut by reset", u_model.reads - u_model.resolved_reads));

        check(u_model.reads == expected_reads, $sformatf("model made %0d reads, expected %0d", u_model.reads, expected_reads));
        check(expected_reads > 100, $sformatf("only %0d reads", expected_reads));
        $display("reads = %0d", expected_reads);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
