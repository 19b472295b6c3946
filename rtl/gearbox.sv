// Two bytes of rx_data a cycle into one 16-bit word
module gearbox (
    input  logic        rx_clk1g,
    input  logic        reset_n,
    input  logic [7:0]  rx_data,
    output logic [15:0] word
);

    logic [7:0] early_byte;

    // The earlier byte is the one present at the falling edge. It has no
    // reset, because ASAP7 has no falling-edge flop with one. The reset
    // synchroniser holds word in reset across at least one falling edge, so
    // an unknown early byte never reaches it.
    always_ff @(negedge rx_clk1g)
        early_byte <= rx_data;

    always_ff @(posedge rx_clk1g or negedge reset_n) begin
        if (!reset_n)
            word <= '0;
        else
            word <= {rx_data, early_byte};
    end

endmodule
