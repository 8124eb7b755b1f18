// Four-bit counter for the flip-flop mapping check

module counter (
    input  wire       clk,
    input  wire       rst_n,
    output reg  [3:0] count
);

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            count <= 4'd0;
        else
            count <= count + 4'd1;

endmodule
