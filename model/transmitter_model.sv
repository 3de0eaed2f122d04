// Real-number model of the clomod transmitter: pad current by state, shaped by the edges, through the ladder.
`timescale 1ps/1fs
module transmitter_model (
    input  logic       clk,        // lane clock
    input  logic [9:0] main,       // encoder's main thermometer
    input  logic       mask,       // its mode, 1 for 3-bit
    output real        far         // far-end voltage, V
);

    localparam int  MAX_STEP    = 40000;    // fine samples of the step responses
    localparam int  MAX_STATES  = 1024;
    localparam int  MAX_HISTORY = 256;      // symbols within the step response's length
    localparam int  MAX_HEAD    = 16;       // symbols sampled at every output point
    localparam int  MAX_POINTS  = 64;       // output points per symbol
    localparam int  MAX_COARSE  = 17;
    localparam real COARSE_PS   = 400.0;    // spacing of the near tail's samples, at most
    localparam real HEAD_PS     = 1500.0;   // fine sampling after the 50% point of the response
    localparam real NEAR_PS     = 32000.0;  // past the line's round trip; linear within a symbol after
    localparam int  RISE = 0, FALL = 1;

    // PARAMETERS
    real         vterm;
    real         rise_ps, fall_ps, rise_delay_ps, fall_delay_ps;    // 10-90% edge and 50% point after clk
    real         step_dt_ps;
    int          step_count;
    real         far_step [0:MAX_STEP-1];       // far end per ampere of pad current, step at 0
    real         pad_step [0:MAX_STEP-1];       // pad voltage per ampere
    real         far_integral [0:MAX_STEP-1];
    real         pad_integral [0:MAX_STEP-1];
    real         far_final, pad_final;
    int          state_count;
    logic [29:0] state_key         [0:MAX_STATES-1];    // {main, tap1, tap2}, ascending
    real         state_current     [0:MAX_STATES-1];    // A, at the state's DC pad voltage
    real         state_conductance [0:MAX_STATES-1];    // S, dI/dV at the pad

    int          points = 16;
    integer      far_file = 0;
    string       model_path, far_path;
    integer      file;
    reg  [255:0] word;

    function automatic void fail(input string what);
        $fatal(1, "transmitter_model: %s", what);
    endfunction

    // A reduction over a word with an X or Z bit is X. Icarus's $isunknown misreads automatic
    // variables, so this is used in its place.
    function automatic bit unknown(input logic [29:0] enables);
        return ^enables === 1'bx;
    endfunction

    // LANES' DELAY LINE
    // Each main lane retimes the encoder's word in its first flop and drives its group from the
    // second. Tap lanes hold the second flop's state one and two symbols later, and switch on
    // while it was off: groups 0 to 3 in both modes, groups 5 to 9 only under the mask, which
    // follows main through two flops of its own. Group 4 has no lanes. Lanes start cleared (off).
    localparam logic [9:0] TAPS_BOTH = 10'b00_0000_1111;
    localparam logic [9:0] TAPS_3B   = 10'b11_1110_0000;

    logic [9:0] retimed = '0, driven = '0, after_one = '0, after_two = '0;
    logic       mask_retimed = 1'b0, mask_driven = 1'b0;
    logic [9:0] tap1, tap2;

    task automatic shift_line();
        after_two    = after_one;
        after_one    = driven;
        driven       = retimed;
        retimed      = main;
        mask_driven  = mask_retimed;
        mask_retimed = mask;
        tap1 = (TAPS_BOTH | (mask_driven ? TAPS_3B : 10'b0)) & ~after_one;
        tap2 = (TAPS_BOTH | (mask_driven ? TAPS_3B : 10'b0)) & ~after_two;
    endtask

    function automatic real read_real(input string what);
        real number;
        if ($fscanf(file, "%f", number) != 1)
            fail($sformatf("%s in %s is not a number", what, model_path));
        return number;
    endfunction

    function automatic int read_count(input string what);
        int number;
        if ($fscanf(file, "%d", number) != 1 || number <= 0)
            fail($sformatf("%s in %s is not a positive count", what, model_path));
        return number;
    endfunction

    // READ THE PARAMETER FILE
    task automatic read_parameters();
        int bits, current_level, previous_level, earlier_level, found;
        logic [9:0] main_word, tap1_word, tap2_word;
        bit have_vterm, have_rise, have_fall, have_rise_delay, have_fall_delay, have_step, have_states;

        if (!$value$plusargs("model=%s", model_path))
            fail("no parameter file, give +model=FILE");
        file = $fopen(model_path, "r");
        if (file == 0)
            fail($sformatf("cannot open %s", model_path));

        forever begin
            if ($fscanf(file, "%s", word) != 1)
                fail($sformatf("%s ends before its end line", model_path));
            if (word == "end")
                break;
            else if (word == "corner")
                void'($fscanf(file, "%s", word));
            else if (word == "vterm") begin
                vterm = read_real("vterm");
                have_vterm = 1;
            end else if (word == "rise") begin
                rise_ps = read_real("rise") * 1e12;
                have_rise = 1;
            end else if (word == "fall") begin
                fall_ps = read_real("fall") * 1e12;
                have_fall = 1;
            end else if (word == "rise_delay") begin
                rise_delay_ps = read_real("rise_delay") * 1e12;
                have_rise_delay = 1;
            end else if (word == "fall_delay") begin
                fall_delay_ps = read_real("fall_delay") * 1e12;
                have_fall_delay = 1;
            end else if (word == "step") begin
                step_dt_ps = read_real("step spacing") * 1e12;
                step_count = read_count("step length");
                if (step_count < 2 || step_count > MAX_STEP)
                    fail($sformatf("%0d step samples, from 2 to %0d", step_count, MAX_STEP));
                for (int i = 0; i < step_count; i++) begin
                    far_step[i] = read_real("a far-end step sample");
                    pad_step[i] = read_real("a pad step sample");
                end
                have_step = 1;
            end else if (word == "states") begin
                state_count = read_count("state count");
                if (state_count > MAX_STATES)
                    fail($sformatf("%0d states, at most %0d", state_count, MAX_STATES));
                for (int i = 0; i < state_count; i++) begin
                    found = $fscanf(file, "%d %d %d %d %h %h %h", bits, current_level, previous_level,
                                    earlier_level, main_word, tap1_word, tap2_word);
                    if (found != 7 || unknown({main_word, tap1_word, tap2_word}))
                        fail($sformatf("state line %0d of %s is garbled", i + 1, model_path));
                    state_key[i] = {main_word, tap1_word, tap2_word};
                    state_current[i] = read_real("a state's current");
                    state_conductance[i] = read_real("a state's conductance");
                end
                have_states = 1;
            end else
                fail($sformatf("unknown entry %0s in %s", word, model_path));
        end
        $fclose(file);

        if (!(have_vterm && have_rise && have_fall && have_rise_delay && have_fall_delay && have_step && have_states))
            fail($sformatf("%s lacks vterm, an edge, the step responses or the states", model_path));
        if (rise_ps <= 0 || fall_ps <= 0 || step_dt_ps <= 0)
            fail("edges and the step spacing must be positive");

        // The same word may stand for a state of either mode; both must carry one current.
        for (int i = 1; i < state_count; i++) begin
            if (state_key[i] < state_key[i - 1])
                fail($sformatf("states of %s are not in ascending order of their words", model_path));
            if (state_key[i] == state_key[i - 1] && (state_current[i] - state_current[i - 1] > 1e-9
                                                     || state_current[i - 1] - state_current[i] > 1e-9))
                fail($sformatf("word %h appears twice with two currents", state_key[i]));
        end
    endtask

    // STEP RESPONSES
    // S(t), the integral of a step response from 0, on the fine grid, extended by the final value
    task automatic integrate_steps();
        far_final = far_step[step_count - 1];
        pad_final = pad_step[step_count - 1];
        far_integral[0] = 0.0;
        pad_integral[0] = 0.0;
        for (int i = 1; i < step_count; i++) begin
            far_integral[i] = far_integral[i - 1] + 0.5 * step_dt_ps * (far_step[i] + far_step[i - 1]);
            pad_integral[i] = pad_integral[i - 1] + 0.5 * step_dt_ps * (pad_step[i] + pad_step[i - 1]);
        end
    endtask

    function automatic real integral_at(input bit at_pad, input real t);
        real position;
        int i;
        if (t <= 0.0)
            return 0.0;
        position = t / step_dt_ps;
        i = $rtoi(position);
        if (i >= step_count - 1)
            return at_pad ? pad_integral[step_count - 1] + pad_final * (t - (step_count - 1) * step_dt_ps)
                          : far_integral[step_count - 1] + far_final * (t - (step_count - 1) * step_dt_ps);
        return at_pad ? pad_integral[i] + (position - i) * (pad_integral[i + 1] - pad_integral[i])
                      : far_integral[i] + (position - i) * (far_integral[i + 1] - far_integral[i]);
    endfunction

    // Far end for a pad current that ramps linearly over w (10-90% / 0.8), centred d after the
    // clock edge: k(t) = (S(t - d + w/2) - S(t - d - w/2)) / w
    function automatic real kernel(input int edge_kind, input real t);
        real width, delay;
        width = (edge_kind == RISE ? rise_ps : fall_ps) / 0.8;
        delay = edge_kind == RISE ? rise_delay_ps : fall_delay_ps;
        return (integral_at(0, t - delay + width / 2) - integral_at(0, t - delay - width / 2)) / width;
    endfunction

    // KERNELS ON THE SYMBOL GRID
    // Symbols whose response still moves fast are sampled at every output point (head), the near
    // tail at coarse points and the far tail at the symbol's ends, linear in between; beyond the
    // table the response has settled.
    real period_ps = 0.0, point_ps, coarse_ps;
    int  coarse, head_first, head_last, near_last, tail_last;
    real head      [0:2*MAX_HEAD*MAX_POINTS-1];     // [kind][m - head_first][j]
    real near      [0:2*MAX_HISTORY*MAX_COARSE-1];  // [kind][m][c]
    real far_tail  [0:2*MAX_HISTORY*2-1];           // [kind][m][start, end]
    real wander    [0:MAX_HISTORY-1];               // pad response over symbol m, less its final value

    task automatic build_kernels();
        real start, half, length, widest, latest, earliest;
        int i;

        start = -1.0;
        half = -1.0;
        for (i = 0; i < step_count; i++) begin
            if (start < 0 && (far_step[i] > 1e-4 * -far_final || far_step[i] < 1e-4 * far_final))
                start = i * step_dt_ps;
            if (half < 0 && (far_final < 0 ? far_step[i] < far_final / 2 : far_step[i] > far_final / 2))
                half = i * step_dt_ps;
        end
        if (half < 0)
            fail("the far-end step response never reaches half its final value");
        widest = (rise_ps > fall_ps ? rise_ps : fall_ps) / 0.8;
        latest = rise_delay_ps > fall_delay_ps ? rise_delay_ps : fall_delay_ps;
        earliest = rise_delay_ps < fall_delay_ps ? rise_delay_ps : fall_delay_ps;
        length = step_count * step_dt_ps + latest + widest;

        point_ps = period_ps / points;
        coarse = $rtoi(period_ps / COARSE_PS) + 1;
        coarse_ps = period_ps / coarse;
        head_first = $rtoi((start + earliest - widest) / period_ps);
        if (head_first < 0)
            head_first = 0;
        head_last = $rtoi((half + latest + HEAD_PS) / period_ps);
        near_last = $rtoi((NEAR_PS + latest) / period_ps);
        tail_last = $rtoi(length / period_ps) + 1;
        if (near_last < head_last)
            near_last = head_last;
        if (tail_last < near_last)
            tail_last = near_last;
        if (head_last - head_first + 1 > MAX_HEAD || tail_last + 2 > MAX_HISTORY || coarse + 1 > MAX_COARSE || points > MAX_POINTS)
            fail($sformatf("a period of %0.1f ps needs more history or points than the model holds", period_ps));

        for (int kind = RISE; kind <= FALL; kind++) begin
            for (int m = head_first; m <= head_last; m++)
                for (int j = 0; j < points; j++)
                    head[(kind * MAX_HEAD + m - head_first) * MAX_POINTS + j] = kernel(kind, m * period_ps + j * point_ps);
            for (int m = head_last + 1; m <= near_last; m++)
                for (int c = 0; c <= coarse; c++)
                    near[(kind * MAX_HISTORY + m) * MAX_COARSE + c] = kernel(kind, m * period_ps + c * coarse_ps);
            for (int m = near_last + 1; m <= tail_last; m++) begin
                far_tail[(kind * MAX_HISTORY + m) * 2] = kernel(kind, m * period_ps);
                far_tail[(kind * MAX_HISTORY + m) * 2 + 1] = kernel(kind, (m + 1) * period_ps);
            end
        end
        // w(m) = (Z((m + 1) P) - Z(m P)) / P - z_final, with Z the integral of the pad response
        for (int m = 0; m <= tail_last; m++)
            wander[m] = (integral_at(1, (m + 1) * period_ps) - integral_at(1, m * period_ps)) / period_ps - pad_final;
    endtask

    // STATE LOOKUP
    function automatic int find(input logic [29:0] key);
        int low, high, middle;
        low = 0;
        high = state_count - 1;
        while (low <= high) begin
            middle = (low + high) / 2;
            if (state_key[middle] == key)
                return middle;
            else if (state_key[middle] < key)
                low = middle + 1;
            else
                high = middle - 1;
        end
        return -1;
    endfunction

    // SYMBOL HISTORY
    real change  [0:MAX_HISTORY-1];     // dI(n) = I(n) - I(n - 1)
    int  kind    [0:MAX_HISTORY-1];     // its edge
    real flowing [0:MAX_HISTORY-1];     // I(n)
    int  symbol = -1;
    int  edges = 0;
    int  first_state;
    real last_edge;
    real source = 0.0, correction = 0.0, present = 0.0;

    // PAD CURRENT OF A SYMBOL
    // A state sinks Is at its DC pad voltage and g more per volt above it. Over a symbol the pad
    // sits z_final d(n) + sum of dI(k) w(n - k) above that voltage, so with gamma = g / (1 - g z_final)
    // the correction d(n) = I(n) - Is(n) is
    //   d(n) = gamma (w(0) (Is(n) - Is(n - 1) - d(n - 1)) + sum over m > 0 of dI(n - m) w(m)) / (1 - gamma w(0))
    task automatic next_symbol(input int index);
        real gamma, earlier, last;
        int slot;

        symbol++;
        slot = symbol % MAX_HISTORY;
        earlier = 0.0;
        for (int m = 1; m <= tail_last && m <= symbol; m++)
            earlier += change[(symbol - m) % MAX_HISTORY] * wander[m];
        gamma = state_conductance[index] / (1.0 - state_conductance[index] * pad_final);
        correction = gamma * (wander[0] * (state_current[index] - source - correction) + earlier) / (1.0 - gamma * wander[0]);
        source = state_current[index];
        last = present;
        present = source + correction;
        change[slot] = present - last;
        kind[slot] = change[slot] > 0 ? RISE : FALL;
        flowing[slot] = present;
    endtask

    real point [0:MAX_POINTS-1];
    real sum   [0:MAX_COARSE-1];

    initial begin
        read_parameters();
        integrate_steps();
        if ($value$plusargs("points=%d", points) && (points < 2 || points > MAX_POINTS))
            fail($sformatf("+points must lie from 2 to %0d", MAX_POINTS));
        if ($value$plusargs("far=%s", far_path)) begin
            far_file = $fopen(far_path, "w");
            if (far_file == 0)
                fail($sformatf("cannot write %s", far_path));
        end
        far = vterm;
    end

    always @(posedge clk) begin : symbol_edge
        int index, k, base;
        real now, position, fraction, d, tail_start, tail_end;

        now = $realtime;
        if (unknown({19'b0, main, mask}))
            fail($sformatf("unknown enables at %0t ps (main %b mask %b)", $realtime, main, mask));
        shift_line();
        index = find({driven, tap1, tap2});
        if (index < 0)
            fail($sformatf("no pad current for main %h tap1 %h tap2 %h at %0t ps", driven, tap1, tap2, $realtime));

        // The period comes from the first two edges and must then hold; the first symbol waits for it.
        edges++;
        if (edges == 1) begin
            first_state = index;
            last_edge = now;
        end else begin
            if (edges == 2) begin
                period_ps = now - last_edge;
                build_kernels();
                next_symbol(first_state);
            end else if (now - last_edge > period_ps + 1.0 || now - last_edge < period_ps - 1.0)
                fail($sformatf("clock period changed from %0.1f to %0.1f ps at %0t ps", period_ps, now - last_edge, $realtime));
            last_edge = now;
            next_symbol(index);

            // FAR END OVER THIS SYMBOL
            // far(t) = vterm + sum over n of dI(n) k(t - t(n)); changes older than the table have
            // settled into far_final I(n - tail_last - 1).
            for (int j = 0; j < points; j++)
                point[j] = vterm + (symbol > tail_last ? far_final * flowing[(symbol - tail_last - 1) % MAX_HISTORY] : 0.0);
            for (int m = head_first; m <= head_last && m <= symbol; m++) begin
                k = (symbol - m) % MAX_HISTORY;
                d = change[k];
                if (d != 0.0) begin
                    base = (kind[k] * MAX_HEAD + m - head_first) * MAX_POINTS;
                    for (int j = 0; j < points; j++)
                        point[j] += d * head[base + j];
                end
            end
            for (int c = 0; c <= coarse; c++)
                sum[c] = 0.0;
            for (int m = head_last + 1; m <= near_last && m <= symbol; m++) begin
                k = (symbol - m) % MAX_HISTORY;
                d = change[k];
                if (d != 0.0) begin
                    base = (kind[k] * MAX_HISTORY + m) * MAX_COARSE;
                    for (int c = 0; c <= coarse; c++)
                        sum[c] += d * near[base + c];
                end
            end
            tail_start = 0.0;
            tail_end = 0.0;
            for (int m = near_last + 1; m <= tail_last && m <= symbol; m++) begin
                k = (symbol - m) % MAX_HISTORY;
                d = change[k];
                if (d != 0.0) begin
                    base = (kind[k] * MAX_HISTORY + m) * 2;
                    tail_start += d * far_tail[base];
                    tail_end += d * far_tail[base + 1];
                end
            end
            for (int j = 0; j < points; j++) begin
                position = j * point_ps / coarse_ps;
                k = $rtoi(position);
                fraction = position - k;
                point[j] += sum[k] + fraction * (sum[k + 1] - sum[k]) + tail_start + (tail_end - tail_start) * j / points;
                far <= #(j * point_ps) point[j];
                if (far_file != 0)
                    $fwrite(far_file, "%0.3f %0.7f\n", now + j * point_ps, point[j]);
            end
        end
    end

    final
        if (far_file != 0)
            $fclose(far_file);

endmodule
