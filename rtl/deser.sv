// Deserialiser, 4:1

module deser (
    input  logic        ck2,
    input  logic        ck2_rst_n,
    input  logic        wclk,
    input  logic        rst_n,
    input  logic [15:0] rx,
    output logic [31:0] data_word,
    output logic [31:0] edge_word
);

    // serial stream, oldest ck2 cycle in the low bits
    logic [63:0] stream;

    always_ff @(posedge ck2 or negedge ck2_rst_n) begin
        if (!ck2_rst_n) stream <= '0;
        else            stream <= {rx, stream[63:16]};
    end

    // Capture on the shared edge: wclk rises with a ck2 rising edge, so the
    // transfer is synchronous and takes the four ck2 cycles before that edge.
    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            data_word <= '0;
            edge_word <= '0;
        end else begin
            for (int i = 0; i < 32; i++) begin
                data_word[i] <= stream[2*i];
                edge_word[i] <= stream[2*i+1];
            end
        end
    end

endmodule
