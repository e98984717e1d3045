// Bang-bang phase detector

module bbpd (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] data_word,
    input  logic [31:0] edge_word,
    output logic [5:0]  early,
    output logic [5:0]  late
);

    // last bit and edge of the word before
    logic last_data;
    logic last_edge;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            last_data <= 1'b0;
            last_edge <= 1'b0;
        end else begin
            last_data <= data_word[31];
            last_edge <= edge_word[31];
        end
    end

    // bits either side of each edge sample
    logic [32:0] bits;
    logic [31:0] edges;

    assign bits  = {data_word, last_data};
    assign edges = {edge_word[30:0], last_edge};

    // Votes where the bits differ; an edge equal to the bit before it
    // was taken early and asks for a higher code.
    logic [31:0] early_votes;
    logic [31:0] late_votes;

    always_comb begin
        for (int i = 0; i < 32; i++) begin
            early_votes[i] = (bits[i] != bits[i+1]) && (edges[i] == bits[i]);
            late_votes[i]  = (bits[i] != bits[i+1]) && (edges[i] == bits[i+1]);
        end
    end

    // counts a word
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            early <= '0;
            late  <= '0;
        end else begin
            early <= 6'($countones(early_votes));
            late  <= 6'($countones(late_votes));
        end
    end

endmodule
