// Every word triple that the encoder makes, listed by mode and the levels of its three symbols.
`timescale 1ps/1ps
module encoder_states;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       mode = 1'b0;
    logic [2:0] data = 3'b000;
    logic [9:0] main, tap1, tap2;
    logic       mode_q;

    encoder dut (
        .clk(clk), .rst_n(rst_n), .mode(mode), .data(data),
        .main(main), .tap1(tap1), .tap2(tap2), .mode_q(mode_q)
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
                        #1 $display("%0d %0d %0d %0d %h %h %h", bits, current, previous, earlier, main, tap1, tap2);
                    end
        end
        $finish;
    end

endmodule
