// Latch pipeline and gated register bank for mapping the sequential cells of a written library.
module latch_pipe (
    input  logic       clk,
    input  logic       load,
    input  logic [3:0] data,
    output logic [3:0] result,
    output logic [7:0] bank
);

    logic [3:0] high_q;
    logic [3:0] low_q;
    logic [3:0] edge_q;
    logic [7:0] bank_q;

    // STAGES
    always_latch
        if (clk) high_q <= data;

    always_latch
        if (!clk) low_q <= high_q ^ {high_q[2:0], high_q[3]};

    always_ff @(posedge clk)
        edge_q <= ~(low_q & data);

    // BANK
    always_ff @(posedge clk)
        if (load) bank_q <= {edge_q, low_q};

    assign result = edge_q;
    assign bank = bank_q;

endmodule
