// Register port of the lane logic
//
// Writes and reads are synchronous to the rising edge, and rdata holds the
// register addressed on the previous edge. The code registers read back the
// codes driven on the lane. Outside manual mode their write targets follow
// those codes, so entering manual mode holds the codes of the cycle before.
module regs (
    input  logic        clk,
    input  logic        reset_n,

    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    output logic [15:0] rdata,

    // control
    output logic        enable,
    output logic        sleep,
    output logic        prbs31,
    output logic        manual,
    output logic        pattern,
    output logic        train_start,
    output logic        errors_clear,
    output logic [3:0]  manual_eq,
    output logic [5:0]  manual_phase,
    output logic [6:0]  manual_dac_even,
    output logic [6:0]  manual_dac_odd,

    // status
    input  logic        trained,
    input  logic        busy,
    input  logic        fail,
    input  logic [2:0]  fail_cause,
    input  logic [4:0]  fail_state,
    input  logic        los,
    input  logic        slow_wake,
    input  logic [4:0]  state,
    input  logic [3:0]  eq_code,
    input  logic [5:0]  pi_code,
    input  logic [6:0]  dac_even,
    input  logic [6:0]  dac_odd,
    input  logic [5:0]  window_left,
    input  logic [5:0]  window_right,
    input  logic [3:0]  window_eq,
    input  logic [15:0] errors,
    input  logic [15:0] cycles
);

    localparam logic [3:0] ADDR_CTRL       = 4'd0;
    localparam logic [3:0] ADDR_STATUS     = 4'd1;
    localparam logic [3:0] ADDR_EQ         = 4'd2;
    localparam logic [3:0] ADDR_PHASE      = 4'd3;
    localparam logic [3:0] ADDR_DAC_EVEN   = 4'd4;
    localparam logic [3:0] ADDR_DAC_ODD    = 4'd5;
    localparam logic [3:0] ADDR_WINDOW     = 4'd6;
    localparam logic [3:0] ADDR_ERRORS     = 4'd7;
    localparam logic [3:0] ADDR_CYCLES     = 4'd8;
    localparam logic [3:0] ADDR_FAIL_STATE = 4'd9;

    logic write_ctrl;
    logic write_codes;

    assign write_ctrl = write && addr == ADDR_CTRL;
    assign write_codes = write && manual;

    // control register and strobes
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            enable <= 1'b0;
            sleep <= 1'b0;
            prbs31 <= 1'b0;
            manual <= 1'b0;
            pattern <= 1'b0;
            train_start <= 1'b0;
            errors_clear <= 1'b0;
        end else begin
            if (write_ctrl) begin
                enable <= wdata[0];
                sleep <= wdata[2];
                prbs31 <= wdata[3];
                manual <= wdata[4];
                pattern <= wdata[5];
            end
            train_start <= write_ctrl && wdata[0] && wdata[1];
            errors_clear <= write && addr == ADDR_ERRORS;
        end
    end

    // manual code targets
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            manual_eq <= '0;
            manual_phase <= '0;
            manual_dac_even <= '0;
            manual_dac_odd <= '0;
        end else if (!manual) begin
            manual_eq <= eq_code;
            manual_phase <= pi_code;
            manual_dac_even <= dac_even;
            manual_dac_odd <= dac_odd;
        end else begin
            if (write_codes && addr == ADDR_EQ)
                manual_eq <= wdata[3:0];
            if (write_codes && addr == ADDR_PHASE)
                manual_phase <= wdata[5:0];
            if (write_codes && addr == ADDR_DAC_EVEN)
                manual_dac_even <= wdata[6:0];
            if (write_codes && addr == ADDR_DAC_ODD)
                manual_dac_odd <= wdata[6:0];
        end
    end

    // read port
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                ADDR_CTRL:       rdata <= {10'b0, pattern, manual, prbs31, sleep, 1'b0, enable};
                ADDR_STATUS:     rdata <= {3'b0, state, slow_wake, los, fail_cause, fail, busy, trained};
                ADDR_EQ:         rdata <= {12'b0, eq_code};
                ADDR_PHASE:      rdata <= {10'b0, pi_code};
                ADDR_DAC_EVEN:   rdata <= {9'b0, dac_even};
                ADDR_DAC_ODD:    rdata <= {9'b0, dac_odd};
                ADDR_WINDOW:     rdata <= {window_eq, window_right, window_left};
                ADDR_ERRORS:     rdata <= errors;
                ADDR_CYCLES:     rdata <= cycles;
                ADDR_FAIL_STATE: rdata <= {11'b0, fail_state};
                default:         rdata <= '0;
            endcase
        end
    end

endmodule
