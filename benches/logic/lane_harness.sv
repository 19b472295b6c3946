// The logic inside the lane's digital side, fed by cocotb four cycles at a time

module lane_harness;

    localparam int HALF = 500;
    localparam int SHORT_HALF = 125;
    localparam int DATA_DELAY = 250;
    localparam logic [3:0] STATUS = 4'd1;

    // driven by cocotb
    logic        rst_n = 1'b0;
    logic        clock_on = 1'b1;
    logic        short_next = 1'b0;
    logic [63:0] lane_words = '0;
    logic [3:0]  bus_addr = '0;
    logic [15:0] bus_wdata = '0;
    logic        bus_write = 1'b0;
    logic        bus_go = 1'b0;

    // read by cocotb
    logic        rx_clk1g = 1'b0;
    logic        frame = 1'b0;
    logic [31:0] cycle = '0;
    logic [23:0] pi_history = '0;
    logic [26:0] codes;
    logic [66:0] seen;
    logic [15:0] status = '0;
    logic [31:0] status_cycle = '0;
    logic        bus_done = 1'b0;
    logic [15:0] bus_rdata = '0;
    logic [31:0] write_cycle = '0;

    // the logic's ports
    logic [7:0]  rx_data = '0;
    logic [3:0]  addr = STATUS;
    logic [15:0] wdata = '0;
    logic        write = 1'b0;
    logic [15:0] rdata, word;
    logic [3:0]  eq_code;
    logic [5:0]  pi_code;
    logic [6:0]  dac_even, dac_odd;
    logic        pd, pd_ctle3, settle;

    vintre_logic logic_top (
        .rx_clk1g, .rst_n, .rx_data, .addr, .wdata, .write, .rdata, .word,
        .eq_code, .pi_code, .dac_even, .dac_odd, .pd, .pd_ctle3, .settle
    );

    assign codes = {settle, pd_ctle3, pd, dac_odd, dac_even, pi_code, eq_code};
    assign seen = {status, pi_history, codes};

    // rx_clk1g, with one low half cut short on request
    always begin
        if (clock_on)
            rx_clk1g = 1'b1;
        #HALF;
        rx_clk1g = 1'b0;
        if (short_next) begin
            short_next = 1'b0;
            #SHORT_HALF;
        end else begin
            #HALF;
        end
    end

    // Cycle count, frame strobe and the phase code seen at each edge. cocotb wakes on frame, at the
    // first edge of every four, and writes the four words of the frame that starts there.
    always @(posedge rx_clk1g) begin
        cycle <= cycle + 1;
        frame <= cycle[1:0] == 2'd3;
        pi_history <= {pi_history[17:0], pi_code};
    end

    // The demux's bytes, 250 ps after each edge. The words are read after the delay, so a frame's
    // words written at its first edge are in place.
    always @(posedge rx_clk1g) begin
        #DATA_DELAY;
        rx_data = lane_words[16 * cycle[1:0] +: 8];
    end

    always @(negedge rx_clk1g) begin
        #DATA_DELAY;
        rx_data = lane_words[16 * cycle[1:0] + 8 +: 8];
    end

    // Register port: addr rests on STATUS, and an access from cocotb is one cycle at the falling edge.
    logic [3:0] addr_sampled = STATUS;
    logic       bus_busy = 1'b0;

    always @(posedge rx_clk1g)
        addr_sampled <= addr;

    always @(negedge rx_clk1g) begin
        if (addr_sampled == STATUS) begin
            if (rdata != status)
                status_cycle <= cycle;
            status <= rdata;
        end
        if (bus_busy) begin
            bus_rdata <= rdata;
            addr <= STATUS;
            write <= 1'b0;
            bus_busy <= 1'b0;
            bus_done <= bus_go;
        end else if (bus_go != bus_done) begin
            addr <= bus_addr;
            wdata <= bus_wdata;
            write <= bus_write;
            bus_busy <= 1'b1;
            if (bus_write)
                write_cycle <= cycle;
        end
    end

endmodule
