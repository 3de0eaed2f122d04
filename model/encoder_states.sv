// Every state of the lanes' words by mode and the levels of three symbols, from the reference decode.
`timescale 1ps/1ps
module encoder_states;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       mode = 1'b0;
    logic [2:0] data = 3'b000;
    logic [9:0] main, tap1, tap2;
    logic       mask, mode_q;
    logic [4:0] known;

    encoder_reference reference (
        .clk(clk), .rst_n(rst_n), .mode(mode), .data(data),
        .main(main), .mask(mask), .mode_q(mode_q), .tap1(tap1), .tap2(tap2), .known(known)
    );

    task automatic send(input logic [2:0] symbol);
        data = symbol;
        #10 clk = 1'b1;
        #10 clk = 1'b0;
    endtask

    // one line a state: bits, data of the current, previous and earlier symbol, main, tap1, tap2
    initial begin
        #10 rst_n = 1'b1;
        for (int bits = 2; bits <= 3; bits++) begin
            mode = bits == 3;
            for (int current = 0; current < (1 << bits); current++)
                for (int previous = 0; previous < (1 << bits); previous++)
                    for (int earlier = 0; earlier < (1 << bits); earlier++) begin
                        send(earlier);
                        send(previous);
                        send(current);
                        #1 if (known !== 5'b11111)
                            $fatal(1, "encoder_states: unknown words for %0d %0d %0d", current, previous, earlier);
                        $display("%0d %0d %0d %0d %h %h %h", bits, current, previous, earlier, main, tap1, tap2);
                    end
        end
        $finish;
    end

endmodule
