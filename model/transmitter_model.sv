// Real-number model of the clomod transmitter: pad current by state, shaped by the edges, through the ladder.
`timescale 1ps/1fs
module transmitter_model (
    input  logic       clk,        // lane capture clock: new enables act from its rising edge
    input  logic [9:0] main, tap1, tap2,
    output real        far         // far-end voltage, V
);

    localparam int  MAX_STEP    = 40000;    // fine samples of the step response
    localparam int  MAX_STATES  = 1024;
    localparam int  MAX_HISTORY = 256;      // symbols within the step response's length
    localparam int  MAX_HEAD    = 16;       // symbols sampled at every output point
    localparam int  MAX_POINTS  = 64;       // output points per symbol
    localparam int  MAX_COARSE  = 17;
    localparam real COARSE_PS   = 400.0;    // tail sample spacing at most
    localparam real HEAD_PS     = 1500.0;   // fine sampling after the 50% point of the response
    localparam int  RISE = 0, FALL = 1;

    // PARAMETERS
    real         vterm;
    real         rise_ps, fall_ps, rise_delay_ps, fall_delay_ps;    // 10-90% edge and 50% point after clk
    real         step_dt_ps;
    int          step_count;
    real         step_response [0:MAX_STEP-1];  // far end per ampere of pad current, step at 0
    real         step_integral [0:MAX_STEP-1];
    real         settled;                        // its final value, V/A
    int          state_count;
    logic [29:0] state_key     [0:MAX_STATES-1]; // {main, tap1, tap2}, ascending
    real         state_current [0:MAX_STATES-1];

    // OUTPUT POINTS
    int          points = 32;
    integer      far_file = 0;

    string       model_path, far_path;
    integer      file, code;
    reg  [255:0] word;
    real         value;
    bit          have_vterm, have_rise, have_fall, have_rise_delay, have_fall_delay, have_step, have_states;

    function automatic void fail(input string what);
        $fatal(1, "transmitter_model: %s", what);
    endfunction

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
        int mode_bits, current_level, previous_level, earlier_level;
        logic [9:0] main_word, tap1_word, tap2_word;
        logic [29:0] key;
        real current;

        if (!$value$plusargs("model=%s", model_path))
            fail("no parameter file, give +model=FILE");
        file = $fopen(model_path, "r");
        if (file == 0)
            fail($sformatf("cannot open %s", model_path));

        forever begin
            code = $fscanf(file, "%s", word);
            if (code != 1)
                fail($sformatf("%s ends before its end line", model_path));
            if (word == "end")
                break;
            else if (word == "corner")
                code = $fscanf(file, "%s", word);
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
                if (step_count > MAX_STEP)
                    fail($sformatf("%0d step samples, at most %0d", step_count, MAX_STEP));
                for (int i = 0; i < step_count; i++)
                    step_response[i] = read_real("a step sample");
                have_step = 1;
            end else if (word == "states") begin
                state_count = read_count("state count");
                if (state_count > MAX_STATES)
                    fail($sformatf("%0d states, at most %0d", state_count, MAX_STATES));
                for (int i = 0; i < state_count; i++) begin
                    if ($fscanf(file, "%d %d %d %d %h %h %h", mode_bits, current_level, previous_level,
                                earlier_level, main_word, tap1_word, tap2_word) != 7)
                        fail($sformatf("state line %0d of %s is garbled", i + 1, model_path));
                    current = read_real("a state's current");
                    key = {main_word, tap1_word, tap2_word};
                    if ($isunknown(key))
                        fail($sformatf("state line %0d of %s has an unknown word", i + 1, model_path));
                    state_key[i] = key;
                    state_current[i] = current;
                end
                have_states = 1;
            end else
                fail($sformatf("unknown entry %0s in %s", word, model_path));
        end
        $fclose(file);

        if (!(have_vterm && have_rise && have_fall && have_rise_delay && have_fall_delay && have_step && have_states))
            fail($sformatf("%s lacks vterm, an edge, the step response or the states", model_path));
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

    // STEP RESPONSE AND EDGES
    // S(t), the integral of the step response s from 0, on the fine grid, extended by the final value
    task automatic integrate_step();
        settled = step_response[step_count - 1];
        step_integral[0] = 0.0;
        for (int i = 1; i < step_count; i++)
            step_integral[i] = step_integral[i - 1] + 0.5 * step_dt_ps * (step_response[i] + step_response[i - 1]);
    endtask

    function automatic real integral_at(input real t);
        real position, fraction;
        int i;
        if (t <= 0.0)
            return 0.0;
        position = t / step_dt_ps;
        i = $rtoi(position);
        if (i >= step_count - 1)
            return step_integral[step_count - 1] + settled * (t - (step_count - 1) * step_dt_ps);
        fraction = position - i;
        return step_integral[i] + fraction * (step_integral[i + 1] - step_integral[i]);
    endfunction

    // Response to a pad current that ramps linearly over width w (10-90% / 0.8), centred d after
    // the clock edge: k(t) = (S(t - d + w/2) - S(t - d - w/2)) / w
    function automatic real kernel(input int edge_kind, input real t);
        real width, delay;
        width = (edge_kind == RISE ? rise_ps : fall_ps) / 0.8;
        delay = edge_kind == RISE ? rise_delay_ps : fall_delay_ps;
        return (integral_at(t - delay + width / 2) - integral_at(t - delay - width / 2)) / width;
    endfunction

    // KERNELS ON THE SYMBOL GRID
    // Symbols whose response still moves fast are sampled at every output point (head); the slow
    // tail at coarse points, linear between them; beyond the table the response has settled.
    real period_ps = 0.0, point_ps, coarse_ps;
    int  coarse, head_first, head_last, tail_last, history;
    real head [0:1][0:MAX_HEAD-1][0:MAX_POINTS-1];
    real tail [0:1][0:MAX_HISTORY-1][0:MAX_COARSE-1];

    task automatic build_kernels();
        real start, half, length, edge_room;
        int i;

        // first sample off zero and the 50% point of the step response
        start = -1.0;
        half = -1.0;
        for (i = 0; i < step_count; i++) begin
            if (start < 0 && (step_response[i] > 1e-4 * -settled || step_response[i] < 1e-4 * settled))
                start = i * step_dt_ps;
            if (half < 0 && (settled < 0 ? step_response[i] < settled / 2 : step_response[i] > settled / 2))
                half = i * step_dt_ps;
        end
        if (half < 0)
            fail("the step response never reaches half its final value");
        edge_room = (rise_ps > fall_ps ? rise_ps : fall_ps) / 0.8;
        length = step_count * step_dt_ps + (rise_delay_ps > fall_delay_ps ? rise_delay_ps : fall_delay_ps) + edge_room;

        point_ps = period_ps / points;
        coarse = $rtoi(period_ps / COARSE_PS) + 1;
        coarse_ps = period_ps / coarse;
        head_first = $rtoi((start + (rise_delay_ps < fall_delay_ps ? rise_delay_ps : fall_delay_ps) - edge_room) / period_ps);
        if (head_first < 0)
            head_first = 0;
        head_last = $rtoi((half + (rise_delay_ps > fall_delay_ps ? rise_delay_ps : fall_delay_ps) + HEAD_PS) / period_ps);
        tail_last = $rtoi(length / period_ps) + 1;
        history = tail_last + 2;
        if (head_last - head_first + 1 > MAX_HEAD || history > MAX_HISTORY || coarse + 1 > MAX_COARSE || points > MAX_POINTS)
            fail($sformatf("a period of %0.1f ps needs more history or points than the model holds", period_ps));

        for (int edge_kind = RISE; edge_kind <= FALL; edge_kind++) begin
            for (int m = head_first; m <= head_last; m++)
                for (int j = 0; j < points; j++)
                    head[edge_kind][m - head_first][j] = kernel(edge_kind, m * period_ps + j * point_ps);
            for (int m = head_last + 1; m <= tail_last; m++)
                for (int c = 0; c <= coarse; c++)
                    tail[edge_kind][m][c] = kernel(edge_kind, m * period_ps + c * coarse_ps);
        end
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
    // change of pad current at each clock edge, its edge, and the current after it
    real change  [0:MAX_HISTORY-1];
    int  kind    [0:MAX_HISTORY-1];
    real flowing [0:MAX_HISTORY-1];
    int  symbol = -1;
    real last_edge, present = 0.0;
    real point [0:MAX_POINTS-1];
    real sum [0:MAX_COARSE-1];

    initial begin
        read_parameters();
        integrate_step();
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
        int index, slot, k;
        real now, step, position, fraction;

        now = $realtime;
        if ($isunknown({main, tap1, tap2}))
            fail($sformatf("unknown enables at %0t ps (main %b tap1 %b tap2 %b)", $realtime, main, tap1, tap2));
        index = find({main, tap1, tap2});
        if (index < 0)
            fail($sformatf("no pad current for main %h tap1 %h tap2 %h at %0t ps", main, tap1, tap2, $realtime));

        // the period is taken from the first two edges and must then hold
        symbol++;
        if (symbol == 1) begin
            period_ps = now - last_edge;
            build_kernels();
        end else if (symbol > 1 && (now - last_edge > period_ps + 1.0 || now - last_edge < period_ps - 1.0))
            fail($sformatf("clock period changed from %0.1f to %0.1f ps at %0t ps", period_ps, now - last_edge, $realtime));
        last_edge = now;

        // dI(n) = I(n) - I(n - 1)
        slot = symbol % MAX_HISTORY;
        change[slot] = state_current[index] - present;
        kind[slot] = change[slot] > 0 ? RISE : FALL;
        present = state_current[index];
        flowing[slot] = present;

        // FAR END OVER THIS SYMBOL
        // far(t) = vterm + sum over n of dI(n) k(t - t(n)), where k is the shaped response;
        // changes older than the table have settled into s_final I(n - history).
        if (symbol >= 1) begin
            for (int j = 0; j < points; j++)
                point[j] = vterm + (symbol >= tail_last + 1 ? settled * flowing[(symbol - tail_last - 1) % MAX_HISTORY] : 0.0);
            for (int m = head_first; m <= head_last && m <= symbol; m++) begin
                k = (symbol - m) % MAX_HISTORY;
                if (change[k] != 0.0)
                    for (int j = 0; j < points; j++)
                        point[j] += change[k] * head[kind[k]][m - head_first][j];
            end
            for (int c = 0; c <= coarse; c++)
                sum[c] = 0.0;
            for (int m = head_last + 1; m <= tail_last && m <= symbol; m++) begin
                k = (symbol - m) % MAX_HISTORY;
                if (change[k] != 0.0)
                    for (int c = 0; c <= coarse; c++)
                        sum[c] += change[k] * tail[kind[k]][m][c];
            end
            for (int j = 0; j < points; j++) begin
                position = j * point_ps / coarse_ps;
                index = $rtoi(position);
                fraction = position - index;
                point[j] += sum[index] + fraction * (sum[index + 1] - sum[index]);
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
