// Encoder testbench, checked against encoder_reference once a symbol.
`timescale 1ps/1ps
module encoder_bench;

    localparam int PERIOD = 1250;       // ps, 800 MS/s
    localparam int SEED = 20613;
    localparam int SHOWN = 5;           // failure cases printed for each word and kind
    localparam int WORDS = 3;           // main, mask, mode_q

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;           // no reset edge at power-up
    logic       mode = 1'bx;
    logic [2:0] data = 3'bxxx;
    logic [9:0] main;
    logic       mask, mode_q;

    logic [9:0] expected_main;
    logic       expected_mask, expected_mode_q;
    logic [4:0] known;

    encoder dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .data(data),
        .main(main), .mask(mask), .mode_q(mode_q)
    );

    encoder_reference reference (
        .clk(clk), .rst_n(rst_n), .mode(mode), .data(data),
        .main(expected_main), .mask(expected_mask), .mode_q(expected_mode_q),
        .tap1(), .tap2(), .known(known)
    );

    always #(PERIOD / 2) clk = ~clk;

    // COUNTS
    int seed = SEED;
    int cycles, checks, failures, unknown_outputs, excused;
    int failed_words [WORDS];
    int unknown_words [WORDS];
    int mode_change_checks, changes_to_3b, changes_to_2b, resets_in_traffic;
    int power_up_unknown_words, power_up_symbols_to_known;
    bit seen_2b [16];
    bit seen_3b [64];
    string segment = "power-up";

    always @(posedge clk) cycles++;

    // Icarus 13 gives $isunknown of a concatenation as 1 for known bits once a file has been opened,
    // so unknowns are found by reduction instead.
    function automatic bit unknown(input logic [9:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic int below(input int count);
        return $unsigned($random(seed)) % count;
    endfunction

    // FAILURE REPORTS
    function automatic string word_name(input int word);
        case (word)
            0:       return "main";
            1:       return "mask";
            default: return "mode_q";
        endcase
    endfunction

    function automatic string entry(input logic [5:0] symbol);
        if (symbol[5:4] !== 2'b11)
            return "unknown";
        return $sformatf("%0db L%0d", symbol[3] ? 3 : 2, symbol[2:0]);
    endfunction

    task automatic show(input string kind, input int word, input logic [9:0] got, input logic [9:0] want,
                        input string when);
        $display("%s %s, %s, %s at %0d ps: rst_n %b mode %b data %b, sent %s / %s / %s, got %b expected %b",
                 kind, word_name(word), segment, when, $time, rst_n, mode, data,
                 entry(reference.sent[0]), entry(reference.sent[1]), entry(reference.sent[2]), got, want);
    endtask

    // CHECKS
    task automatic judge(input int word, input logic [9:0] got, input logic [9:0] want, input string when);
        if (!known[word]) begin
            excused++;
            return;
        end
        checks++;
        if (unknown(got)) begin
            unknown_outputs++;
            unknown_words[word]++;
            if (unknown_words[word] <= SHOWN)
                show("UNKNOWN", word, got, want, when);
        end else if (got !== want) begin
            failures++;
            failed_words[word]++;
            if (failed_words[word] <= SHOWN)
                show("FAIL", word, got, want, when);
        end
    endtask

    // A word counts as checked near a mode change in the first and the second symbol after it,
    // while mask and mode_q still tell the modes apart.
    function automatic bit near_mode_change();
        logic [5:0] now, previous, earlier;
        now      = reference.sent[0];
        previous = reference.sent[1];
        earlier  = reference.sent[2];
        if (!(now[5] && previous[5] && earlier[5]))
            return 1'b0;
        return now[3] !== previous[3] || previous[3] !== earlier[3];
    endfunction

    task automatic compare(input string when);
        int earlier_checks;
        earlier_checks = checks;
        judge(0, main, expected_main, when);
        judge(1, {9'b0, mask}, {9'b0, expected_mask}, when);
        judge(2, {9'b0, mode_q}, {9'b0, expected_mode_q}, when);
        if (near_mode_change())
            mode_change_checks += checks - earlier_checks;
    endtask

    // Every output word is compared once a symbol, at the falling edge.
    int captures_seen;

    always @(negedge clk) begin
        logic [5:0] now, previous;
        compare("symbol");
        if (reference.captures != captures_seen) begin
            captures_seen = reference.captures;
            now      = reference.sent[0];
            previous = reference.sent[1];
            if (now[5:4] === 2'b11 && previous[5:4] === 2'b11) begin
                if (now[3] && !previous[3])
                    changes_to_3b++;
                if (!now[3] && previous[3])
                    changes_to_2b++;
                if (!now[3] && !previous[3])
                    seen_2b[{previous[1:0], now[1:0]}] = 1'b1;
                if (now[3] && previous[3])
                    seen_3b[{previous[2:0], now[2:0]}] = 1'b1;
            end
        end
    end

    // STIMULUS
    // Inputs change on the falling edge and are captured on the next rising edge.
    task automatic send(input logic next_mode, input logic [2:0] next_data);
        @(negedge clk);
        mode = next_mode;
        data = next_data;
    endtask

    function automatic logic [2:0] random_word(input logic three_bit);
        return three_bit ? 3'(below(8)) : {1'(below(2)), 2'(below(4))};
    endfunction

    // Asserted at a random point of the symbol, never on a clock edge, and released in a low phase.
    task automatic reset_pulse(input bit unknown_inputs, input int held);
        int offset;
        offset = 1 + below(PERIOD - 2);
        if (offset == PERIOD / 2)
            offset++;
        #(offset);
        rst_n = 1'b0;
        #1 compare("reset asserted");
        repeat (held) begin
            @(negedge clk);
            mode = unknown_inputs ? 1'bx : 1'(below(2));
            data = unknown_inputs ? 3'bxxx : 3'(below(8));
        end
        @(negedge clk);
        mode = 1'(below(2));
        data = random_word(mode);
        #(1 + below(PERIOD / 2 - 3));
        rst_n = 1'b1;
        #1 compare("reset released");
    endtask

    task automatic maybe_reset(input int odds);
        if (below(odds) == 0) begin
            resets_in_traffic++;
            reset_pulse(below(4) == 0, 1 + below(3));
        end
    endtask

    // PRBS
    // Fibonacci LFSR, seed all ones, one new bit a step, sent most significant first as clomod/prbs.py
    // sends it: x^7 + x^6 + 1 or x^15 + x^14 + 1.
    logic [14:0] lfsr;
    int          order;

    task automatic prbs_start(input int length);
        order = length;
        lfsr  = '1;
    endtask

    task automatic prbs_word(input int bits, output logic [2:0] word);
        logic fresh;
        word = 3'b000;
        repeat (bits) begin
            fresh = lfsr[order - 1] ^ lfsr[order - 2];
            lfsr  = {lfsr[13:0], fresh};
            word  = {word[1:0], fresh};
        end
    endtask

    // Levels of the first PRBS-7 period in either mode, for comparison with clomod/prbs.py
    bit show_levels;

    task automatic prbs_record(input int length, input logic three_bit, input int count, input int reset_odds,
                               input bit dump);
        logic [2:0] word;
        logic [5:0] now;
        prbs_start(length);
        repeat (count) begin
            prbs_word(three_bit ? 3 : 2, word);
            send(three_bit, word);
            if (dump && show_levels) begin
                @(posedge clk);
                #1 now = reference.sent[0];
                $display("PRBS-7 level %0d %0d", three_bit ? 3 : 2, now[2:0]);
            end
            if (reset_odds)
                maybe_reset(reset_odds);
        end
    endtask

    task automatic random_record(input logic three_bit, input int count, input int reset_odds);
        repeat (count) begin
            send(three_bit, random_word(three_bit));
            maybe_reset(reset_odds);
        end
    endtask

    // Mode flips at random symbols, the LFSR giving 2 or 3 bits a symbol as tb/link_source.sv does.
    task automatic mixed_record(input bit prbs, input int count, input int flip_odds, input int reset_odds);
        logic       three_bit;
        logic [2:0] word;
        three_bit = 1'(below(2));
        prbs_start(7);
        repeat (count) begin
            if (below(flip_odds) == 0)
                three_bit = !three_bit;
            if (prbs)
                prbs_word(three_bit ? 3 : 2, word);
            else
                word = random_word(three_bit);
            send(three_bit, word);
            maybe_reset(reset_odds);
        end
    endtask

    // RUN
    initial begin
        show_levels = $test$plusargs("levels");

        // Power-up, no reset yet: the flops are unknown until the first reset or until three
        // known symbols have passed through the mode history.
        #(PERIOD / 4);
        power_up_unknown_words = unknown(main) + unknown({9'b0, mask}) + unknown({9'b0, mode_q});
        $display("power-up, no reset edge: main %b mask %b mode_q %b", main, mask, mode_q);
        mode = 1'b0;
        data = random_word(1'b0);
        power_up_symbols_to_known = 0;
        while ((unknown(main) || unknown({9'b0, mask}) || unknown({9'b0, mode_q}))
               && power_up_symbols_to_known < 8) begin
            @(posedge clk);
            #1 power_up_symbols_to_known++;
            data = random_word(1'b0);
        end
        repeat (4) send(1'b0, random_word(1'b0));

        segment = "reset, inputs unknown";
        send(1'bx, 3'bxxx);
        reset_pulse(1'b1, 4);

        segment = "reset held, mode unknown";
        send(1'b1, 3'b100);
        #(PERIOD / 4) rst_n = 1'b0;
        #1 compare("reset asserted");
        repeat (3) send(1'bx, random_word(1'b1));

        segment = "reset held, data unknown";
        send(1'b1, 3'bxxx);
        send(1'b0, 3'bxxx);
        send(1'b1, 3'bx0x);

        segment = "reset released, inputs unknown";
        send(1'bx, 3'bxxx);
        #(PERIOD / 4) rst_n = 1'b1;
        #1 compare("reset released");
        mode = 1'b1;
        data = 3'b100;
        repeat (3) send(1'b1, random_word(1'b1));

        segment = "2-bit, data[2] unknown";
        repeat (256) send(1'b0, {1'bx, 2'(below(4))});

        segment = "random 2-bit";
        random_record(1'b0, 4000, 500);
        segment = "random 3-bit";
        random_record(1'b1, 4000, 500);

        segment = "PRBS-7 2-bit";
        prbs_record(7, 1'b0, 127, 0, 1'b1);
        prbs_record(7, 1'b0, 127, 0, 1'b0);
        segment = "PRBS-7 3-bit";
        prbs_record(7, 1'b1, 127, 0, 1'b1);
        prbs_record(7, 1'b1, 127, 0, 1'b0);

        segment = "PRBS-15 2-bit";
        prbs_record(15, 1'b0, 32767, 4000, 1'b0);
        segment = "PRBS-15 3-bit";
        prbs_record(15, 1'b1, 32767, 4000, 1'b0);

        segment = "random, mode changes";
        mixed_record(1'b0, 24000, 6, 400);
        segment = "PRBS-7, mode changes";
        mixed_record(1'b1, 8000, 5, 400);

        // The deepest 3-bit symbols, then 2-bit mode, as link_2b's pre-roll sends them
        segment = "deep 3-bit, then 2-bit";
        repeat (8) begin
            repeat (4) send(1'b1, 3'b100);
            repeat (1 + below(4)) send(1'b0, random_word(1'b0));
            repeat (1 + below(4)) send(1'b1, random_word(1'b1));
        end

        // The shallowest 3-bit symbols (levels 0 and 1) ahead of 2-bit mode and after it
        segment = "shallow 3-bit, then 2-bit";
        repeat (8) begin
            repeat (1 + below(3)) send(1'b1, 3'(below(2)));
            repeat (1 + below(4)) send(1'b0, random_word(1'b0));
            repeat (1 + below(3)) send(1'b1, 3'(below(2)));
        end

        send(1'b0, 3'b000);
        @(negedge clk);

        for (int word = 0; word < WORDS; word++)
            $display("%s: %0d failed, %0d unknown", word_name(word), failed_words[word], unknown_words[word]);
        $display("encoder_bench finished at %0d ps", $time);
        $display("cycles = %0d", cycles);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("excused_words = %0d", excused);
        $display("power_up_unknown_words = %0d", power_up_unknown_words);
        $display("power_up_symbols_to_known = %0d", power_up_symbols_to_known);
        $display("resets_in_traffic = %0d", resets_in_traffic);
        $display("changes_to_3b = %0d", changes_to_3b);
        $display("changes_to_2b = %0d", changes_to_2b);
        $display("mode_change_checks = %0d", mode_change_checks);
        $display("transitions_2b = %0d", count_seen(1'b0));
        $display("transitions_3b = %0d", count_seen(1'b1));
        $finish;
    end

    function automatic int count_seen(input logic three_bit);
        int total = 0;
        if (three_bit)
            foreach (seen_3b[index]) total += seen_3b[index];
        else
            foreach (seen_2b[index]) total += seen_2b[index];
        return total;
    endfunction

endmodule


// FAR END THROUGH THE TRANSMITTER MODEL
// The encoder runs on ck_enc, which lags the lane clock, and the model takes the words at the lane clock.
module encoder_far_end;

    localparam int ENCODER_LAG = 150;   // ps, ck_enc after ck
    localparam int RESET_CYCLES = 2;
    localparam int SEED = 4099;

    int    bits = 2;                    // +bits=2 or 3
    int    period = 1250;               // +period=PS
    int    lead = 100;                  // +lead=N, random symbols ahead of the scored ones
    int    scored = 400;                // +scored=N, one PRBS-7 period, then random symbols
    int    seed = SEED;

    logic       lane_clk = 1'b0;
    logic       encoder_clk;
    logic       rst_n;
    logic       mode;
    logic [2:0] data = 3'b000;
    logic [9:0] main;
    logic       mask, mode_q;
    real        far;
    logic [6:0] lfsr = 7'h7f;

    assign #(ENCODER_LAG) encoder_clk = lane_clk;

    encoder link_encoder (
        .clk(encoder_clk), .rst_n(rst_n), .mode(mode), .data(data),
        .main(main), .mask(mask), .mode_q(mode_q)
    );

    transmitter_model model (.clk(lane_clk), .main(main), .mask(mask), .far(far));

    task automatic clock();
        lane_clk = 1'b1;
        #(period / 2) lane_clk = 1'b0;
        #(period - period / 2);
    endtask

    // One symbol a lane clock, set while the encoder's clock is low and listed as it is sent
    task automatic send(input logic [2:0] word);
        data = word;
        $display("sent %0d %0d", bits, word);
        clock();
    endtask

    function automatic logic [2:0] prbs_word();
        logic [2:0] word;
        logic       fresh;
        word = 3'b000;
        repeat (bits) begin
            fresh = lfsr[6] ^ lfsr[5];
            lfsr  = {lfsr[5:0], fresh};
            word  = {word[1:0], fresh};
        end
        return word;
    endfunction

    initial begin
        void'($value$plusargs("bits=%d", bits));
        void'($value$plusargs("period=%d", period));
        void'($value$plusargs("lead=%d", lead));
        void'($value$plusargs("scored=%d", scored));
        if ((bits != 2 && bits != 3) || period < 4 * ENCODER_LAG || lead < 0 || scored < 127)
            $fatal(1, "encoder_far_end: +bits=2|3 +period=PS +lead=N +scored=N");
        mode = bits == 3;

        // Reset is asserted 1 ps in, because an edge at time 0 can come before the encoder waits for it.
        #1 rst_n = 1'b0;
        #(period / 2 - 1);
        repeat (RESET_CYCLES) clock();
        rst_n = 1'b1;
        repeat (lead) send(3'($unsigned($random(seed)) % (1 << bits)));
        repeat (127) send(prbs_word());
        repeat (scored - 127) send(3'($unsigned($random(seed)) % (1 << bits)));

        // the last symbols travel the line before the record ends
        data = 3'b000;
        repeat (lead) clock();
        $display("encoder_far_end: %0d symbols sent", lead + scored);
        $finish;
    end

endmodule
