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

    // The stream held over each falling ck2 edge: wclk rises with a ck2
    // rising edge and takes the four ck2 cycles before it from here, with
    // half a ck2 period either side of its edge for the two clock trees'
    // skew (no hold buffers). No reset: the word registers leave reset on
    // the second word clock edge after the slice's reset (its synchroniser),
    // and ck2 has fallen four times between those edges.
    logic [63:0] held;

    always_ff @(negedge ck2) held <= stream;

    always_ff @(posedge wclk or negedge rst_n) begin
        if (!rst_n) begin
            data_word <= '0;
            edge_word <= '0;
        end else begin
            for (int i = 0; i < 32; i++) begin
                data_word[i] <= held[2*i];
                edge_word[i] <= held[2*i+1];
            end
        end
    end

endmodule
