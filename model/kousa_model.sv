// kousa_model: the analog read path of kousa as a real-number model, from rom_ctrl's outputs to DOUT.
// A rising CLK edge with RESET_N high starts a read. The selected wordline rises t_dec later, the
// replica of the registered mode fires the amplifiers t_rep after that, and by then the bitlines have
// split by slew times t_rep. Each amplifier decides against its own offset and regenerates for
// tau ln(VDD/2 / split), and the output latch drives DOUT t_out after that.
`timescale 1ns / 1fs

module kousa_model (
    input  logic       CLK,
    input  logic       RESET_N,
    input  logic       FAST,
    input  logic [3:0] ADDR,
    input  logic [3:0] ADDR_N,
    output logic [7:0] DOUT
);

    localparam int WORDS = 16;
    localparam int BITS = 8;
    localparam int PARAMETERS = 11;
    localparam real PI = 3.14159265358979;
    localparam real NEVER_NS = 1.0e30;
    // Edges are compared with this slack, because times summed in real arithmetic differ in the last bits.
    localparam real SLACK_NS = 1.0e-6;
    localparam int DEFAULT_SEED = 20261225;

    // parameter file
    real vdd_v, t_dec_ns, t_rep_fast_ns, t_rep_lv_ns, slew_mv_per_ns, tau_ns, t_out_ns;
    real offset_mean_mv, offset_sigma_mv, t_cycle_fast_ns, t_cycle_lv_ns;

    string parameter_names [PARAMETERS] = '{
        "vdd_v", "t_dec_ns", "t_rep_fast_ns", "t_rep_lv_ns", "slew_mv_per_ns", "tau_ns", "t_out_ns",
        "offset_mean_mv", "offset_sigma_mv", "t_cycle_fast_ns", "t_cycle_lv_ns"};

    // ROM image and amplifier offsets; seed is the state of the draws, decision_seed the state after
    // the eight amplifiers' offsets, where every count of decisions starts
    logic [7:0] image [WORDS];
    real offset_mv [BITS];
    int seed, decision_seed;

    // last read, and counts for benches
    real last_access_ns, last_split_mv;
    int reads, resolved_reads, early_edges;

    // state of the self-timed cycle
    real cycle_end_ns, early_edge_ns;
    int generation, newest_read;

    // text helpers

    function automatic bit is_space(byte character);
        return character == " " || character == "\t" || character == "\n" || character == "\r";
    endfunction

    // a line without its comment and without the spaces around it
    function automatic string content(string line);
        int first, last;
        last = line.len() - 1;
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#") begin
                last = i - 1;
                break;
            end
        first = 0;
        while (first <= last && is_space(line[first])) first++;
        while (last >= first && is_space(line[last])) last--;
        if (first > last) return "";
        return line.substr(first, last);
    endfunction

    function automatic bit is_hex(byte character);
        return (character >= "0" && character <= "9") || (character >= "a" && character <= "f")
            || (character >= "A" && character <= "F");
    endfunction

    // parameters

    function automatic int parameter_index(string name);
        for (int i = 0; i < PARAMETERS; i++)
            if (parameter_names[i] == name) return i;
        return -1;
    endfunction

    function automatic void set_parameter(int index, real value);
        case (index)
            0:  vdd_v = value;
            1:  t_dec_ns = value;
            2:  t_rep_fast_ns = value;
            3:  t_rep_lv_ns = value;
            4:  slew_mv_per_ns = value;
            5:  tau_ns = value;
            6:  t_out_ns = value;
            7:  offset_mean_mv = value;
            8:  offset_sigma_mv = value;
            9:  t_cycle_fast_ns = value;
            10: t_cycle_lv_ns = value;
        endcase
    endfunction

    function automatic real parameter_value(string name);
        case (parameter_index(name))
            0:  return vdd_v;
            1:  return t_dec_ns;
            2:  return t_rep_fast_ns;
            3:  return t_rep_lv_ns;
            4:  return slew_mv_per_ns;
            5:  return tau_ns;
            6:  return t_out_ns;
            7:  return offset_mean_mv;
            8:  return offset_sigma_mv;
            9:  return t_cycle_fast_ns;
            10: return t_cycle_lv_ns;
            default: $fatal(1, "kousa_model: no parameter %s", name);
        endcase
    endfunction

    task automatic read_parameters(string path);
        int file, number, count, index;
        string line, name, rest;
        real value;
        bit [PARAMETERS-1:0] seen;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "kousa_model: cannot open the parameter file %s", path);
        seen = '0;
        number = 0;
        while ($fgets(line, file)) begin
            number++;
            line = content(line);
            if (line.len() == 0) continue;
            name = "";
            rest = "";
            count = $sscanf(line, "%s %f %s", name, value, rest);
            if (count != 2) $fatal(1, "kousa_model: %s:%0d: not 'name value': %s", path, number, line);
            index = parameter_index(name);
            if (index < 0) $fatal(1, "kousa_model: %s:%0d: unknown parameter %s", path, number, name);
            if (seen[index]) $fatal(1, "kousa_model: %s:%0d: %s given twice", path, number, name);
            seen[index] = 1'b1;
            set_parameter(index, value);
        end
        $fclose(file);
        for (int i = 0; i < PARAMETERS; i++)
            if (!seen[i]) $fatal(1, "kousa_model: %s: no %s", path, parameter_names[i]);

        // values the equations cannot take
        if (vdd_v <= 0.0 || slew_mv_per_ns <= 0.0 || t_rep_fast_ns <= 0.0 || t_rep_lv_ns <= 0.0
            || offset_sigma_mv <= 0.0 || t_cycle_fast_ns <= 0.0 || t_cycle_lv_ns <= 0.0)
            $fatal(1, "kousa_model: %s: supply, slew, replica delays, offset sigma and cycles must be positive", path);
        if (t_dec_ns < 0.0 || tau_ns < 0.0)
            $fatal(1, "kousa_model: %s: t_dec_ns and tau_ns must not be negative", path);
        for (int fast = 0; fast < 2; fast++)
            if (regeneration_ns(split_mv(fast)) + t_out_ns < 0.0)
                $fatal(1, "kousa_model: %s: DOUT would come before SAE_N (t_out_ns %g)", path, t_out_ns);
    endtask

    // ROM image, one hex byte a line in word order

    task automatic read_image(string path);
        int file, number, words;
        string line;
        int value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "kousa_model: cannot open the ROM image %s", path);
        number = 0;
        words = 0;
        while ($fgets(line, file)) begin
            number++;
            line = content(line);
            if (line.len() == 0) continue;
            if (line.len() != 2 || !is_hex(line[0]) || !is_hex(line[1]))
                $fatal(1, "kousa_model: %s:%0d: '%s' is not one hex byte", path, number, line);
            if (words == WORDS) $fatal(1, "kousa_model: %s: more than %0d words", path, WORDS);
            void'($sscanf(line, "%h", value));
            image[words] = value[7:0];
            words++;
        end
        $fclose(file);
        if (words != WORDS) $fatal(1, "kousa_model: %s: %0d words, expected %0d", path, words, WORDS);
    endtask

    // offsets

    function automatic real uniform();
        logic [31:0] bits;
        bits = $random(seed);
        return (real'(bits) + 0.5) / 4294967296.0;
    endfunction

    // Box-Muller
    function automatic real standard_normal();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        return radius * $cos(angle);
    endfunction

    // equations

    // Chebyshev fit of erfc, fractional error below 1.2e-7 everywhere
    function automatic real erfc(real x);
        real z, t, tail;
        z = x < 0.0 ? -x : x;
        t = 1.0 / (1.0 + 0.5 * z);
        tail = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418
             + t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587
             + t * (-0.82215223 + t * 0.17087277)))))))));
        return x >= 0.0 ? tail : 2.0 - tail;
    endfunction

    // upper tail of the standard normal
    function automatic real q_tail(real x);
        return 0.5 * erfc(x / $sqrt(2.0));
    endfunction

    // An input of v or -v with equal chance decides wrong when the offset lies beyond it.
    function automatic real p_wrong(real input_mv);
        real v;
        v = input_mv < 0.0 ? -input_mv : input_mv;
        return 0.5 * (q_tail((v - offset_mean_mv) / offset_sigma_mv) + q_tail((v + offset_mean_mv) / offset_sigma_mv));
    endfunction

    // Decisions at an input of v, -v, v, ... with an offset drawn from the file's mean and sigma for
    // each, counting those that decide wrong. The draws go on from the model seed after the eight
    // amplifiers' offsets and start there again on every call, so a seed gives one count.
    function automatic int wrong_decisions(real input_mv, int count);
        real v, in_mv, offset;
        int wrong;
        v = input_mv < 0.0 ? -input_mv : input_mv;
        seed = decision_seed;
        wrong = 0;
        for (int i = 0; i < count; i++) begin
            in_mv = i % 2 == 0 ? v : -v;
            offset = offset_mean_mv + offset_sigma_mv * standard_normal();
            if ((in_mv > offset) != (i % 2 == 0)) wrong++;
        end
        return wrong;
    endfunction

    function automatic real replica_ns(bit fast);
        return fast ? t_rep_fast_ns : t_rep_lv_ns;
    endfunction

    function automatic real cycle_ns(bit fast);
        return fast ? t_cycle_fast_ns : t_cycle_lv_ns;
    endfunction

    function automatic real split_mv(bit fast);
        return slew_mv_per_ns * replica_ns(fast);
    endfunction

    function automatic real regeneration_ns(real split);
        real half_mv;
        half_mv = 500.0 * vdd_v;
        return split >= half_mv ? 0.0 : tau_ns * $ln(half_mv / split);
    endfunction

    function automatic real access_ns(bit fast);
        return t_dec_ns + replica_ns(fast) + regeneration_ns(split_mv(fast)) + t_out_ns;
    endfunction

    // decoder: predecoded pairs of address bits, then one row gate each; -1 unless exactly one row rises
    function automatic int selected_row(logic [3:0] addr, logic [3:0] addr_n);
        logic [3:0] low, high;
        logic line;
        int row, count;
        for (int i = 0; i < 4; i++) begin
            low[i] = (i[0] ? addr[0] : addr_n[0]) & (i[1] ? addr[1] : addr_n[1]);
            high[i] = (i[0] ? addr[2] : addr_n[2]) & (i[1] ? addr[3] : addr_n[3]);
        end
        row = -1;
        count = 0;
        for (int r = 0; r < WORDS; r++) begin
            line = high[r / 4] & low[r % 4];
            if (line !== 1'b0 && line !== 1'b1) return -1;
            if (line) begin
                row = r;
                count++;
            end
        end
        return count == 1 ? row : -1;
    endfunction

    // A 1 bit keeps BL high, so the input BL - BLB is +split; the amplifier reads 1 above its offset.
    function automatic logic [7:0] decide(logic [7:0] word, real split);
        logic [7:0] decided;
        for (int b = 0; b < BITS; b++)
            decided[b] = (word[b] ? split : -split) > offset_mv[b];
        return decided;
    endfunction

    // set-up

    initial begin
        string parameters, image_path;

        DOUT = 'x;
        reads = 0;
        resolved_reads = 0;
        early_edges = 0;
        generation = 0;
        newest_read = 0;
        cycle_end_ns = -NEVER_NS;
        early_edge_ns = -NEVER_NS;

        if (!$value$plusargs("model_params=%s", parameters)) $fatal(1, "kousa_model: no +model_params=PATH");
        read_parameters(parameters);
        if (!$value$plusargs("model_image=%s", image_path)) image_path = "rom/image.hex";
        read_image(image_path);

        if (!$value$plusargs("model_seed=%d", seed)) seed = DEFAULT_SEED;
        for (int b = 0; b < BITS; b++)
            offset_mv[b] = offset_mean_mv + offset_sigma_mv * standard_normal();
        decision_seed = seed;
    end

    // reset: the output gate holds DOUT low and the start flop ends any read

    always @(RESET_N)
        if (RESET_N !== 1'b1) begin
            generation++;
            cycle_end_ns = -NEVER_NS;
            DOUT = RESET_N === 1'b0 ? '0 : 'x;
        end

    // read

    task automatic read(real start_ns, int read_id, int read_generation, bit early);
        int row;
        bit fast, known_mode;
        real split, regeneration;
        logic [7:0] word;

        // decoder and wordline
        #(t_dec_ns);
        row = selected_row(ADDR, ADDR_N);
        known_mode = FAST === 1'b0 || FAST === 1'b1;
        fast = FAST === 1'b1;
        if (read_id == newest_read && read_generation == generation)
            cycle_end_ns = start_ns + (known_mode ? cycle_ns(fast) : NEVER_NS);

        // replica timing and bitline split
        split = split_mv(fast);
        #(replica_ns(fast));

        // amplifier decision and regeneration
        word = row < 0 ? 'x : decide(image[row], split);
        regeneration = regeneration_ns(split);
        #(regeneration + t_out_ns);

        // output latch
        if (read_generation != generation) return;
        if (early || early_edge_ns > start_ns || !known_mode) word = 'x;
        DOUT = word;
        last_access_ns = $realtime - start_ns;
        last_split_mv = split;
        resolved_reads++;
    endtask

    real edge_ns;
    bit edge_early;

    always @(posedge CLK)
        if (RESET_N === 1'b1) begin
            edge_ns = $realtime;
            edge_early = edge_ns + SLACK_NS < cycle_end_ns;
            if (edge_early) begin
                early_edges++;
                early_edge_ns = edge_ns;
            end
            reads++;
            newest_read = reads;
            cycle_end_ns = NEVER_NS;
            fork
                read(edge_ns, reads, generation, edge_early);
            join_none
        end

endmodule
