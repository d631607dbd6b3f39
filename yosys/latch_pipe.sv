// Latch pipeline for mapping the sequential cells of a written library.
module latch_pipe (
    input  logic       clk,
    input  logic [3:0] data,
    output logic [3:0] result
);

    logic [3:0] high_q;
    logic [3:0] low_q;
    logic [3:0] edge_q;

    // STAGES
    always_latch
        if (clk) high_q <= data;

    always_latch
        if (!clk) low_q <= high_q ^ {high_q[2:0], high_q[3]};

    always_ff @(posedge clk)
        edge_q <= ~(low_q & data);

    assign result = edge_q;

endmodule
