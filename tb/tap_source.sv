// Random symbols with mode changes into the encoder, for the lanes' tap check in d_cosim.
`timescale 1ps/1ps
module tap_source (
    input  logic [3:0]  in,     // {clk, rst_n, and two inputs that the link source uses}
    output logic [11:0] out     // active low {mode_q, mask, main}, for the bench's inverting drivers
);

    logic clk, rst_n;
    assign {clk, rst_n} = in[3:2];

    // TRAFFIC
    // A 16-bit Galois LFSR, seed 16'hace1, gives the data and the length of each run of one mode
    // (2 to 7 symbols). Every other 3-bit run ends on a shallow symbol (levels 0 to 2, groups 5 to
    // 9 off), so that switches to 2-bit mode follow both shallow and deep 3-bit symbols.
    logic [15:0] lfsr;
    logic [2:0]  data, left;
    logic        mode_sent, shallow_end;

    function automatic logic [15:0] step(input logic [15:0] state);
        return state[0] ? (state >> 1) ^ 16'hb400 : state >> 1;
    endfunction

    // Gray codes of 3-bit levels 0 to 2
    function automatic logic [2:0] shallow(input logic [1:0] pick);
        case (pick)
            2'd0:    return 3'b000;
            2'd1:    return 3'b001;
            default: return 3'b011;
        endcase
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        logic       mode_next, shallow_next;
        logic [2:0] run;
        if (!rst_n) begin
            lfsr        <= 16'hace1;
            data        <= 3'b000;
            left        <= 3'd3;
            mode_sent   <= 1'b0;
            shallow_end <= 1'b0;
        end else begin
            // a new run of the other mode once this one is used up
            mode_next    = left == 3'd0 ? ~mode_sent : mode_sent;
            run          = left == 3'd0 ? 3'd1 + {1'b0, lfsr[4:3]} + {2'b00, lfsr[5]} : left - 3'd1;
            shallow_next = left == 3'd0 && mode_next ? ~shallow_end : shallow_end;

            if (mode_next && run == 3'd0 && shallow_next)
                data <= shallow(lfsr[1:0] == 2'd3 ? 2'd0 : lfsr[1:0]);
            else
                data <= mode_next ? lfsr[2:0] : {1'b0, lfsr[1:0]};
            mode_sent   <= mode_next;
            left        <= run;
            shallow_end <= shallow_next;
            lfsr        <= step(step(step(lfsr)));
        end
    end

    logic [9:0] main;
    logic       mask, mode_q;

    encoder dut (
        .clk(clk), .rst_n(rst_n), .mode(mode_sent), .data(data),
        .main(main), .mask(mask), .mode_q(mode_q)
    );

    // OUTPUT TIMING
    // The bench gives the routed encoder's delays after clk, in ps, for the enables and for
    // mode_q, which leaves its own register: +enable_delay=N +mode_delay=N.
    integer enable_delay, mode_delay;
    initial begin
        if (!$value$plusargs("enable_delay=%d", enable_delay) || !$value$plusargs("mode_delay=%d", mode_delay))
            $fatal(1, "the output delays are not given");
    end

    logic [10:0] enables;
    logic        clock_gate;
    always @(main, mask)
        enables <= #(enable_delay) ~{mask, main};
    always @(mode_q)
        clock_gate <= #(mode_delay) ~mode_q;

    assign out = {clock_gate, enables};

    // RECORD
    // The encoder's word at every rising edge after reset, read by benches/taps.py.
    integer record;
    initial record = $fopen("taps_sent.txt", "w");
    always @(posedge clk)
        if (rst_n)
            $fdisplay(record, "%0t %b %b %b", $time, mode_q, mask, main);

endmodule
