// PRBS source, encoder and transmitter model for records of the far end in Icarus.
`timescale 1ps/1fs
module model_bench;

    // SETTINGS
    int  bits = 2;          // +bits=2 or 3
    real period = 1250.0;   // +period=PS
    int  order = 7;         // +prbs=7 or 15
    int  symbols = 300;     // +symbols=N, sent after reset
    localparam int RESET_CYCLES = 2;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       mode;
    logic [2:0] data;
    logic [9:0] main;
    logic       mask, mode_q;
    real        far;

    // PRBS, x^7 + x^6 + 1 or x^15 + x^14 + 1, seed all ones, bits sent most significant first
    logic [14:0] lfsr;

    function automatic logic [17:0] advance(input logic [14:0] state, input int steps, input int length);
        logic [2:0] word;
        logic       bit_out;
        word = 3'b000;
        for (int i = 0; i < steps; i++) begin
            bit_out = length == 15 ? state[14] ^ state[13] : state[6] ^ state[5];
            word = {word[1:0], bit_out};
            state = {state[13:0], bit_out};
        end
        return {word, state};
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr <= order == 15 ? 15'h7fff : 15'h007f;
            data <= 3'b000;
        end else
            {data, lfsr} <= advance(lfsr, bits, order);
    end

    encoder dut_encoder (
        .clk(clk), .rst_n(rst_n), .mode(mode), .data(data),
        .main(main), .mask(mask), .mode_q(mode_q)
    );

    transmitter_model dut_model (.clk(clk), .main(main), .mask(mask), .far(far));

    initial begin
        void'($value$plusargs("bits=%d", bits));
        void'($value$plusargs("period=%f", period));
        void'($value$plusargs("prbs=%d", order));
        void'($value$plusargs("symbols=%d", symbols));
        if ((bits != 2 && bits != 3) || (order != 7 && order != 15) || period <= 0.0 || symbols < 1)
            $fatal(1, "model_bench: +bits=2|3 +prbs=7|15 +period=PS +symbols=N");
        mode = bits == 3;

        // reset is asserted before the first edge, so the encoder's words are known at every edge
        rst_n = 1'b0;
        #(period / 2);
        repeat (RESET_CYCLES) begin
            clk = 1'b1;
            #(period / 2) clk = 1'b0;
            #(period / 2);
        end
        rst_n = 1'b1;
        repeat (symbols) begin
            clk = 1'b1;
            #(period / 2) clk = 1'b0;
            #(period / 2);
        end
        $finish;
    end

endmodule
