// Expected encoder outputs and the lanes' taps, from the level table and a queue of the symbols sent.
module encoder_reference (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,
    input  logic [2:0] data,
    output logic [9:0] main,
    output logic       mask,
    output logic       mode_q,
    output logic [9:0] tap1,     // as the lanes switch them for the symbol on main
    output logic [9:0] tap2,
    output logic [4:0] known     // {tap2, tap1, mode_q, mask, main} must be known
);

    // LEVEL TABLE
    // Gray word to level, and level to the number of groups on, counted up from g0.
    // The 2-bit table counts group 4 (level 3 is g0 to g4), although group 4 holds no units.
    int level_2b [4];
    int level_3b [8];
    int groups_2b [4];
    int groups_3b [8];

    initial begin
        level_2b  = '{0, 1, 3, 2};
        level_3b  = '{0, 1, 3, 2, 7, 6, 4, 5};
        groups_2b = '{0, 1, 3, 5};
        groups_3b = '{0, 2, 4, 6, 7, 8, 9, 10};
    end

    // TAP LANES
    // Groups 0 to 3 serve both modes, so their taps always follow. Groups 5 to 9 take the mask
    // of the symbol on main. Group 4 has no lanes, and its taps read 0.
    localparam logic [9:0] TAPS_BOTH = 10'b00_0000_1111;
    localparam logic [9:0] TAPS_3B   = 10'b11_1110_0000;

    // SENT SYMBOLS
    // Newest first, each {mode known, level known, three_bit, level}. A symbol sent with its mode
    // or one of its data bits unknown stays in the queue as unknown until it drops out.
    logic [5:0] sent [$];
    int         captures;

    // Reduction rather than $isunknown, which Icarus 13 gets wrong on some concatenations
    function automatic bit unknown(input logic [2:0] value);
        return (^value) === 1'bx;
    endfunction

    function automatic logic [5:0] symbol(input logic three_bit, input logic [2:0] word);
        if (three_bit !== 1'b0 && three_bit !== 1'b1)
            return 6'b00_x_xxx;
        if (three_bit) begin
            if (unknown(word))
                return 6'b10_1_xxx;
            return {3'b111, 3'(level_3b[word])};
        end
        if (unknown({1'b0, word[1:0]}))
            return 6'b10_0_xxx;
        return {3'b110, 3'(level_2b[word[1:0]])};
    endfunction

    function automatic logic [9:0] thermometer(input int count);
        return (10'b1 << count) - 10'b1;
    endfunction

    function automatic logic [9:0] groups_on(input logic [5:0] entry);
        return thermometer(entry[3] ? groups_3b[entry[2:0]] : groups_2b[entry[2:0]]);
    endfunction

    function automatic logic [9:0] tap_groups(input logic three_bit);
        return three_bit ? TAPS_BOTH | TAPS_3B : TAPS_BOTH;
    endfunction

    // EXPECTED WORDS
    task automatic decode();
        logic [5:0] now, previous, earlier;
        now      = sent[0];
        previous = sent[1];
        earlier  = sent[2];
        known[0] = now[5] && now[4];
        known[1] = now[5];
        known[2] = now[5] && previous[5] && earlier[5];
        known[3] = now[5] && previous[5] && previous[4];
        known[4] = now[5] && earlier[5] && earlier[4];
        main   = known[0] ? groups_on(now) : 'x;
        mask   = known[1] ? now[3] : 1'bx;
        mode_q = known[2] ? now[3] | previous[3] | earlier[3] : 1'bx;
        tap1   = known[3] ? tap_groups(now[3]) & ~groups_on(previous) : 'x;
        tap2   = known[4] ? tap_groups(now[3]) & ~groups_on(earlier) : 'x;
    endtask

    // Power-up leaves the history unknown. Reset fills it with level 0 in 2-bit mode, which is
    // also what the lanes hold once they have captured the cleared encoder on two edges.
    task automatic fill(input logic [5:0] entry);
        sent.delete();
        repeat (3) sent.push_back(entry);
        decode();
    endtask

    initial fill(6'b00_x_xxx);

    always @(negedge rst_n)
        fill(6'b11_0_000);

    always @(posedge clk) begin
        if (rst_n === 1'b1) begin
            captures++;
            sent.push_front(symbol(mode, data));
            void'(sent.pop_back());
            decode();
        end
    end

endmodule
