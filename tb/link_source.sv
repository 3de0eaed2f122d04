// PRBS-7 symbol source and encoder, one input and one output vector for ngspice's d_cosim.
`timescale 1ps/1ps
module link_source (
    input  logic [3:0]  in,     // {clk, rst_n, mode, hazard}
    output logic [11:0] out     // active low {mode_q, mask, main}, for the bench's inverting drivers
);

    logic clk, rst_n, mode, hazard;
    assign {clk, rst_n, mode, hazard} = in;

    // PRBS-7, x^7 + x^6 + 1, seed all ones, bits sent most significant first
    logic [6:0] lfsr;
    logic [2:0] data;
    logic       mode_sent;
    logic [3:0] count;          // symbols since reset, up to 15

    // MODE HAZARD
    // With hazard high, symbols 2 to 5 after reset are the deepest 3-bit symbol and symbols 10 and
    // 11 a shallow one (level 2, groups 5 to 9 off), in 3-bit mode, and the PRBS waits meanwhile.
    // A 2-bit record so passes through two switches from 3-bit mode, one after groups 5 to 9 were
    // on and one after they were off, the second far enough from the deep symbols that their
    // tail on the cable has decayed.
    logic deep, shallow;
    assign deep    = hazard && count >= 4'd2 && count < 4'd6;
    assign shallow = hazard && count >= 4'd10 && count < 4'd12;

    function automatic logic [9:0] advance(input logic [6:0] state, input int steps);
        logic [2:0] bits;
        bits = 3'b000;
        for (int i = 0; i < steps; i++) begin
            bits  = {bits[1:0], state[6] ^ state[5]};
            state = {state[5:0], state[6] ^ state[5]};
        end
        return {bits, state};
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr      <= 7'h7f;
            data      <= 3'b000;
            mode_sent <= 1'b0;
            count     <= 4'd0;
        end else begin
            if (count != 4'd15)
                count <= count + 4'd1;
            if (deep || shallow) begin
                data      <= deep ? 3'b100 : 3'b011;
                mode_sent <= 1'b1;
            end else begin
                {data, lfsr} <= advance(lfsr, mode ? 3 : 2);
                mode_sent    <= mode;
            end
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

endmodule
