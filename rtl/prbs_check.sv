// Self-synchronous PRBS7 and PRBS31 checker
//
// Every received bit is predicted from the received bits 6 and 7 (PRBS7) or
// 28 and 31 (PRBS31) places earlier, so the checker needs no seed and
// follows bits that slip between words while the phase moves. One wrong bit
// therefore shows up in three predictions and is counted as three errors.
// A zero that extends a run of zeros past 6 (PRBS7) or 30 (PRBS31) bits is
// also an error and marks its word as loss of signal, because an idle line
// satisfies both recurrences. Errors are counted one per bit, the run rule
// and the recurrence together, in a saturating 16-bit count.
module prbs_check (
    input  logic        clk,
    input  logic        reset_n,
    input  logic [15:0] word,
    input  logic        prbs31,
    input  logic        clear,
    output logic [4:0]  word_errors,
    output logic        word_los,
    output logic [15:0] errors
);

    // history[30] is the latest bit received before word
    logic [30:0] history;
    logic [46:0] stream;
    logic [15:0] predict_error;
    logic [15:0] run_error;
    logic [1:0]  fill;
    logic        primed;

    assign stream = {word, history};
    assign primed = &fill;

    // predictions and runs of zeros
    always_comb begin
        for (int i = 0; i < 16; i++) begin
            if (prbs31) begin
                predict_error[i] = stream[i + 31] ^ stream[i + 3] ^ stream[i];
                run_error[i] = ~|stream[i + 1 +: 31];
            end else begin
                predict_error[i] = stream[i + 31] ^ stream[i + 25] ^ stream[i + 24];
                run_error[i] = ~|stream[i + 25 +: 7];
            end
        end
    end

    // Nothing is counted until the gearbox and the history hold three words
    // of received data, to avoid reading the reset zeros as a run.
    logic [15:0] error_bits;
    logic        error_los;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            history <= '0;
            fill <= '0;
            error_bits <= '0;
            error_los <= 1'b0;
        end else begin
            history <= stream[46:16];
            if (!primed)
                fill <= fill + 2'd1;
            error_bits <= primed ? (predict_error | run_error) : '0;
            error_los <= primed && (|run_error);
        end
    end

    // count of the word
    logic [4:0] bit_count;

    always_comb begin
        bit_count = '0;
        for (int i = 0; i < 16; i++)
            bit_count = bit_count + {4'b0, error_bits[i]};
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            word_errors <= '0;
            word_los <= 1'b0;
        end else begin
            word_errors <= bit_count;
            word_los <= error_los;
        end
    end

    // saturating total, cleared by a write
    logic [16:0] sum;

    assign sum = {1'b0, errors} + {12'b0, word_errors};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            errors <= '0;
        else if (clear)
            errors <= '0;
        else
            errors <= sum[16] ? 16'hffff : sum[15:0];
    end

endmodule
