// Gray-coded symbols to the main group thermometer, its mode and the clock gate of lanes 5 to 9.
module encoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       mode,        // 1: 3 bits a symbol, 0: 2 bits a symbol
    input  logic [2:0] data,
    output logic [9:0] main,
    output logic       mask,        // mode of the symbol on main, 1 for 3-bit
    output logic       mode_q       // clock gate of lanes 5 to 9
);

    // GROUP THERMOMETERS
    // Groups switched on for each level. The 2-bit levels use g0..g4 only.
    function automatic logic [9:0] groups(input logic three_bit, input logic [2:0] symbol);
        logic [2:0] level;
        level = three_bit ? {symbol[2], symbol[2] ^ symbol[1], symbol[2] ^ symbol[1] ^ symbol[0]}
                          : {1'b0, symbol[1], symbol[1] ^ symbol[0]};
        if (three_bit) begin
            case (level)
                3'd0:    groups = 10'b00_0000_0000;
                3'd1:    groups = 10'b00_0000_0011;
                3'd2:    groups = 10'b00_0000_1111;
                3'd3:    groups = 10'b00_0011_1111;
                3'd4:    groups = 10'b00_0111_1111;
                3'd5:    groups = 10'b00_1111_1111;
                3'd6:    groups = 10'b01_1111_1111;
                default: groups = 10'b11_1111_1111;
            endcase
        end else begin
            case (level[1:0])
                2'd0:    groups = 10'b00_0000_0000;
                2'd1:    groups = 10'b00_0000_0001;
                2'd2:    groups = 10'b00_0000_0111;
                default: groups = 10'b00_0001_1111;
            endcase
        end
    endfunction

    // REGISTERS
    logic [2:0] current;
    logic       three_bit, previous_three_bit;
    logic       lanes_high;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current            <= 3'b000;
            three_bit          <= 1'b0;
            previous_three_bit <= 1'b0;
            lanes_high         <= 1'b0;
        end else begin
            current            <= mode ? data : {1'b0, data[1:0]};
            three_bit          <= mode;
            previous_three_bit <= three_bit;
            lanes_high         <= mode | three_bit | previous_three_bit;
        end
    end

    // DECODE
    assign main = groups(three_bit, current);
    assign mask = three_bit;

    // CLOCK GATE OF LANES 5 TO 9
    // A main lane holds two flops between this output and its group, so lanes 5 to 9 keep their
    // clock for two symbols after the last 3-bit one. Their flops then hold 2-bit symbols (off),
    // and the static clear that follows changes nothing.
    assign mode_q = lanes_high;

endmodule
