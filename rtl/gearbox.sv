// Two bytes of rx_data a cycle into one 16-bit word
module gearbox (
    input  logic        rx_clk1g,
    input  logic        reset_n,
    input  logic [7:0]  rx_data,
    output logic [15:0] word
);

    logic [7:0] early_byte;

    // The earlier byte is the one present at the falling edge.
    always_ff @(negedge rx_clk1g or negedge reset_n) begin
        if (!reset_n)
            early_byte <= '0;
        else
            early_byte <= rx_data;
    end

    always_ff @(posedge rx_clk1g or negedge reset_n) begin
        if (!reset_n)
            word <= '0;
        else
            word <= {rx_data, early_byte};
    end

endmodule
