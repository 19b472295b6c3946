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
    logic [15:0] predict_error;
    logic [15:0] run_error;
    logic [1:0]  fill;
    logic        primed;

    assign primed = &fill;

    // Predictions and runs of zeros, in one process so that the simulator
    // evaluates whole vectors once a word. zeros_k[j] is set when the k bits
    // from stream[j] up are all zero, and the window of bit i ends at
    // stream[i + 31].
    always_comb begin
        logic [46:0] stream;
        logic [46:0] zeros_1, zeros_2, zeros_4, zeros_8, zeros_16;

        stream = {word, history};
        zeros_1 = ~stream;
        zeros_2 = zeros_1 & (zeros_1 >> 1);
        zeros_4 = zeros_2 & (zeros_2 >> 2);
        zeros_8 = zeros_4 & (zeros_4 >> 4);
        zeros_16 = zeros_8 & (zeros_8 >> 8);
        if (prbs31) begin
            predict_error = 16'(stream >> 31) ^ 16'(stream >> 3) ^ 16'(stream);
            run_error = 16'(zeros_16 >> 1) & 16'(zeros_8 >> 17) & 16'(zeros_4 >> 25) & 16'(zeros_2 >> 29)
                        & 16'(zeros_1 >> 31);
        end else begin
            predict_error = 16'(stream >> 31) ^ 16'(stream >> 25) ^ 16'(stream >> 24);
            run_error = 16'(zeros_4 >> 25) & 16'(zeros_2 >> 29) & 16'(zeros_1 >> 31);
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
            history <= {word, history[30:16]};
            if (!primed)
                fill <= fill + 2'd1;
            error_bits <= primed ? (predict_error | run_error) : '0;
            error_los <= primed && (|run_error);
        end
    end

    // count of the word, added in pairs
    logic [4:0]  bit_count;

    always_comb begin
        logic [15:0] pairs, nibbles, bytes;

        pairs = (error_bits & 16'h5555) + ((error_bits >> 1) & 16'h5555);
        nibbles = (pairs & 16'h3333) + ((pairs >> 2) & 16'h3333);
        bytes = (nibbles & 16'h0f0f) + ((nibbles >> 4) & 16'h0f0f);
        bit_count = 5'(bytes & 16'h00ff) + 5'(bytes >> 8);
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
