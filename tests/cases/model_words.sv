// Direct words into the transmitter model, for its tests.
`timescale 1ps/1fs
module model_words;

    logic       clk = 1'b0;
    logic [9:0] main = 10'h000;
    logic       mask = 1'b0;
    real        far;

    real        period = 1000.0;   // +period=PS
    int         change = 10;       // +change=N: main becomes the word for the clock edge N (counted from 0)
    logic [9:0] word = 10'h001;    // +word=HEX
    int         three_bit = 0;     // +mask=1: the mask rises with the word
    int         stop = 40;         // +stop=N edges
    int         unknown = 0;       // +unknown=1: main becomes X instead
    int         missing = 0;       // +missing=1: main becomes a word with no state

    transmitter_model dut (.clk(clk), .main(main), .mask(mask), .far(far));

    // edge n at (n + 1/2) periods, words changed a half period before it
    initial begin
        void'($value$plusargs("period=%f", period));
        void'($value$plusargs("change=%d", change));
        void'($value$plusargs("word=%h", word));
        void'($value$plusargs("mask=%d", three_bit));
        void'($value$plusargs("stop=%d", stop));
        void'($value$plusargs("unknown=%d", unknown));
        void'($value$plusargs("missing=%d", missing));
        for (int n = 0; n < stop; n++) begin
            if (n == change) begin
                main = unknown ? 10'bx : missing ? 10'h3ff : word;
                mask = three_bit != 0;
            end
            #(period / 2) clk = 1'b1;
            #(period / 2) clk = 1'b0;
        end
        $finish;
    end

endmodule
