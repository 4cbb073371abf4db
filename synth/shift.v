// Three-stage shift register with an output latch, the test design of the mapping and paths benches.
module shift (
    input  wire clk,
    input  wire reset_n,
    input  wire d,
    output wire q1,
    output wire q2,
    output wire q3,
    output reg  q
);
    reg [2:0] stage;

    always @(posedge clk or negedge reset_n)
        if (!reset_n)
            stage <= 3'b000;
        else
            stage <= {stage[1:0], d};

    // transparent while clk is high, so the last stage passes through it on the same edge
    always @*
        if (!reset_n)
            q = 1'b0;
        else if (clk)
            q = stage[2];

    assign q1 = stage[0];
    assign q2 = stage[1];
    assign q3 = stage[2];
endmodule
