// model_run: rom_ctrl and the real-number model read a list of words, for the model bench
`timescale 1ns / 1ps

module model_run;

    localparam int BITS = 8;
    localparam int MAX_READS = 256;
    localparam string DEFAULT_WORDS = "0123456789abcdeff0a57";

    logic       CLK = 1'b0;
    logic       RST_N;
    logic [3:0] A = '0;
    logic       SPEED;
    logic [3:0] ADDR, ADDR_N;
    logic       FAST, RESET_N;
    logic [7:0] DOUT;

    rom_ctrl u_ctrl (.CLK, .RST_N, .A, .SPEED, .ADDR, .ADDR_N, .FAST, .RESET_N);
    kousa_model u_model (.CLK, .RESET_N, .FAST, .ADDR, .ADDR_N, .DOUT);

    // options
    real period_ns, input_mv;
    int fast, decisions;
    string words;

    // reads and their results
    int count;
    logic [3:0] order [MAX_READS];
    logic [7:0] wrong [MAX_READS];
    real worst_access_ns, least_split_mv;
    int resolved, bit_errors;

    function automatic int hex_digit(byte character);
        if (character >= "0" && character <= "9") return character - "0";
        if (character >= "a" && character <= "f") return character - "a" + 10;
        if (character >= "A" && character <= "F") return character - "A" + 10;
        return -1;
    endfunction

    function automatic logic [7:0] mismatch(logic [7:0] value, logic [7:0] expected);
        logic [7:0] bits;
        for (int b = 0; b < BITS; b++) bits[b] = value[b] !== expected[b];
        return bits;
    endfunction

    task automatic read_options;
        if (!$value$plusargs("period_ns=%f", period_ns)) period_ns = 10.0;
        if (!$value$plusargs("fast=%d", fast)) fast = 1;
        if (!$value$plusargs("input_mv=%f", input_mv)) input_mv = 25.0;
        if (!$value$plusargs("decisions=%d", decisions)) decisions = 800;
        if (decisions < 0) $fatal(1, "model_run: +decisions must not be negative");
        if (!$value$plusargs("words=%s", words)) words = DEFAULT_WORDS;
        if (period_ns <= 0.0) $fatal(1, "model_run: +period_ns must be positive");
        if (fast != 0 && fast != 1) $fatal(1, "model_run: +fast must be 0 or 1");

        count = words.len();
        if (count == 0 || count > MAX_READS) $fatal(1, "model_run: +words needs 1 to %0d addresses", MAX_READS);
        for (int r = 0; r < count; r++) begin
            if (hex_digit(words[r]) < 0) $fatal(1, "model_run: +words: '%s' is not a hex digit", words.substr(r, r));
            order[r] = hex_digit(words[r]);
            wrong[r] = '0;
        end
    endtask

    // DOUT must be right when the read resolves and still right just before the next edge
    always @(u_model.resolved_reads) begin
        resolved = u_model.resolved_reads - 1;
        if (resolved < count) begin
            wrong[resolved] |= mismatch(DOUT, u_model.image[order[resolved]]);
            if (resolved == 0 || u_model.last_access_ns > worst_access_ns) worst_access_ns = u_model.last_access_ns;
            if (resolved == 0 || u_model.last_split_mv < least_split_mv) least_split_mv = u_model.last_split_mv;
        end
    end

    // Stimulus as in the read bench: CLK rises at (k + 0.5) T, RST_N is released at 0.2 T, the
    // synchroniser lets go at the second falling edge, and read r takes rising edge r + 2. Each
    // address changes on the falling edge half a period ahead of its read. The clock stops low after
    // the last read, so the model makes no read beyond the list.
    initial begin
        read_options();
        RST_N <= 1'b0;
        SPEED = fast[0];

        fork
            repeat (2 * (count + 2)) #(period_ns / 2.0) CLK = ~CLK;

            begin
                #(0.2 * period_ns) RST_N = 1'b1;
                #(1.8 * period_ns);
                for (int r = 0; r < count; r++) begin
                    A = order[r];
                    #(period_ns);
                end
            end

            begin
                #(2.5 * period_ns);
                for (int r = 0; r < count; r++) begin
                    #(period_ns - 0.001);
                    wrong[r] |= mismatch(DOUT, u_model.image[order[r]]);
                    #0.001;
                end
            end
        join

        // every read must resolve, however late
        #(10.0 * period_ns);
        if (u_model.resolved_reads != count)
            $fatal(1, "model_run: %0d reads made, %0d resolved", count, u_model.resolved_reads);

        bit_errors = 0;
        for (int r = 0; r < count; r++) bit_errors += $countones(wrong[r]);

        $display("access_ns = %.4f", worst_access_ns);
        $display("split_mv = %.3f", least_split_mv);
        $display("bit_errors = %0d", bit_errors);
        $display("p_wrong = %.6e", u_model.p_wrong(input_mv));
        $display("wrong_expected = %.6e", decisions * u_model.p_wrong(input_mv));
        $display("wrong_decisions = %0d", u_model.wrong_decisions(input_mv, decisions));
        for (int i = 0; i < u_model.PARAMETERS; i++)
            $display("param_%s = %g", u_model.parameter_names[i], u_model.parameter_value(u_model.parameter_names[i]));
        $finish(0);
    end

endmodule
