// Lane logic: gearbox, PRBS checker, registers and sequencer on rx_clk1g
module vintre_logic (
    input  logic        rx_clk1g,
    input  logic        rst_n,
    input  logic [7:0]  rx_data,

    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    input  logic        write,
    output logic [15:0] rdata,

    output logic [15:0] word,
    output logic [3:0]  eq_code,
    output logic [5:0]  pi_code,
    output logic [6:0]  dac_even,
    output logic [6:0]  dac_odd,
    output logic        pd,
    output logic        pd_ctle3,
    output logic        settle
);

    // Reset is asserted at once and released two rising edges later.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge rx_clk1g or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // data path
    logic [15:0] received;
    logic [15:0] generated;
    logic        pattern;
    logic [4:0]  word_errors;
    logic        word_los;
    logic [15:0] errors;
    logic        prbs31;
    logic        errors_clear;

    gearbox gearbox (
        .rx_clk1g (rx_clk1g),
        .reset_n  (reset_n),
        .rx_data  (rx_data),
        .word     (received)
    );

    // The generator's pattern replaces the received words on the output, so
    // the path behind the lane can be tested while the checker still sees
    // the lane's own data.
    prbs_gen prbs_gen (
        .clk     (rx_clk1g),
        .reset_n (reset_n),
        .enable  (pattern),
        .prbs31  (prbs31),
        .word    (generated)
    );

    assign word = pattern ? generated : received;

    prbs_check prbs_check (
        .clk         (rx_clk1g),
        .reset_n     (reset_n),
        .word        (received),
        .prbs31      (prbs31),
        .clear       (errors_clear),
        .word_errors (word_errors),
        .word_los    (word_los),
        .errors      (errors)
    );

    // control and status
    logic        enable;
    logic        sleep;
    logic        manual;
    logic        train_start;
    logic [3:0]  manual_eq;
    logic [5:0]  manual_phase;
    logic [6:0]  manual_dac_even;
    logic [6:0]  manual_dac_odd;
    logic        trained;
    logic        busy;
    logic        fail;
    logic [2:0]  fail_cause;
    logic [4:0]  fail_state;
    logic        los;
    logic        slow_wake;
    logic [4:0]  state;
    logic [5:0]  window_left;
    logic [5:0]  window_right;
    logic [3:0]  window_eq;
    logic [15:0] cycles;

    regs regs (
        .clk             (rx_clk1g),
        .reset_n         (reset_n),
        .addr            (addr),
        .wdata           (wdata),
        .write           (write),
        .rdata           (rdata),
        .enable          (enable),
        .sleep           (sleep),
        .prbs31          (prbs31),
        .manual          (manual),
        .pattern         (pattern),
        .train_start     (train_start),
        .errors_clear    (errors_clear),
        .manual_eq       (manual_eq),
        .manual_phase    (manual_phase),
        .manual_dac_even (manual_dac_even),
        .manual_dac_odd  (manual_dac_odd),
        .trained         (trained),
        .busy            (busy),
        .fail            (fail),
        .fail_cause      (fail_cause),
        .fail_state      (fail_state),
        .los             (los),
        .slow_wake       (slow_wake),
        .state           (state),
        .eq_code         (eq_code),
        .pi_code         (pi_code),
        .dac_even        (dac_even),
        .dac_odd         (dac_odd),
        .window_left     (window_left),
        .window_right    (window_right),
        .window_eq       (window_eq),
        .errors          (errors),
        .cycles          (cycles)
    );

    sequencer sequencer (
        .clk             (rx_clk1g),
        .reset_n         (reset_n),
        .enable          (enable),
        .sleep           (sleep),
        .manual          (manual),
        .train_start     (train_start),
        .errors_clear    (errors_clear),
        .manual_eq       (manual_eq),
        .manual_phase    (manual_phase),
        .manual_dac_even (manual_dac_even),
        .manual_dac_odd  (manual_dac_odd),
        .word            (received),
        .word_errors     (word_errors),
        .word_los        (word_los),
        .eq_code         (eq_code),
        .pi_code         (pi_code),
        .dac_even        (dac_even),
        .dac_odd         (dac_odd),
        .pd              (pd),
        .pd_ctle3        (pd_ctle3),
        .settle          (settle),
        .trained         (trained),
        .busy            (busy),
        .fail            (fail),
        .fail_cause      (fail_cause),
        .fail_state      (fail_state),
        .los             (los),
        .slow_wake       (slow_wake),
        .state           (state),
        .window_left     (window_left),
        .window_right    (window_right),
        .window_eq       (window_eq),
        .cycles          (cycles)
    );

endmodule
