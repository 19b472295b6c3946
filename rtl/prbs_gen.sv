// Word-parallel PRBS7 or PRBS31 generator, bit 0 of a word sent first
//
// The register holds the last 31 bits sent and each new bit is the XOR of
// two earlier ones (x^7 + x^6 + 1 or x^31 + x^28 + 1). Within a PRBS7 word
// the later bits reuse bits of the same word, which unrolls to at most
// three XOR levels. The reset state of all ones is the default seed of the
// Python generator, so both give the same sequence.
module prbs_gen (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        enable,
    input  logic        prbs31,
    output logic [15:0] word
);

    // history[30] is the latest bit sent
    logic [30:0] history;
    logic [46:0] stream;

    always_comb begin
        stream = {16'b0, history};
        for (int i = 0; i < 16; i++) begin
            if (prbs31)
                stream[31 + i] = stream[i] ^ stream[i + 3];
            else
                stream[31 + i] = stream[i + 24] ^ stream[i + 25];
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            history <= '1;
            word <= '0;
        end else if (enable) begin
            history <= stream[46:16];
            word <= stream[46:31];
        end
    end

endmodule
