// Training, sleep and wake sequencer of the lane
//
// Cold training trims both offset DACs by successive approximation with the
// last CTLE stage off, checks that the far end is sending, then sweeps every
// EQ and phase code while the checker watches for errors. The widest circular
// run of clean phases is tracked as the sweep walks, and the lane locks at its
// centre. Wake probes the two stored window edges and re-centres between them,
// falling back to a phase sweep at the stored EQ code when an edge has moved.
module sequencer (
    input  logic        clk,
    input  logic        reset_n,

    // control
    input  logic        enable,
    input  logic        sleep,
    input  logic        manual,
    input  logic        train_start,
    input  logic        errors_clear,
    input  logic [3:0]  manual_eq,
    input  logic [5:0]  manual_phase,
    input  logic [6:0]  manual_dac_even,
    input  logic [6:0]  manual_dac_odd,

    // data and checker
    input  logic [15:0] word,
    input  logic [4:0]  word_errors,
    input  logic        word_los,

    // lane
    output logic [3:0]  eq_code,
    output logic [5:0]  pi_code,
    output logic [6:0]  dac_even,
    output logic [6:0]  dac_odd,
    output logic        pd,
    output logic        pd_ctle3,
    output logic        settle,

    // status
    output logic        trained,
    output logic        busy,
    output logic        fail,
    output logic [2:0]  fail_cause,
    output logic [4:0]  fail_state,
    output logic        los,
    output logic        slow_wake,
    output logic [4:0]  state,
    output logic [5:0]  window_left,
    output logic [5:0]  window_right,
    output logic [3:0]  window_eq,
    output logic [15:0] cycles
);

    // waits, in cycles
    localparam int COUPLING_WAIT = 2000;
    localparam int SETTLE_CYCLES = 200;
    localparam int TRIM_SETTLE   = 32;
    localparam int COUNT_WORDS   = 8;
    localparam int PHASE_SETTLE  = 8;
    localparam int CHECK_CYCLES  = 64;
    localparam int PHASE_STEP    = 4;

    // decisions
    localparam int MAJORITY        = 32;
    localparam int SIGNAL_CODES    = 40;
    localparam int SIGNAL_WORDS    = 32;
    localparam int SIGNAL_BEYOND   = 32;
    localparam int MIN_WINDOW      = 4;
    localparam int MAX_EDGE_DRIFT  = 4;
    localparam int LOS_WORDS       = 4;

    // Time-outs, in cycles from entering a state. The waits, trim steps and
    // checks end on the same counter, so theirs only catch a corrupted state.
    // A walk covers at most 32 codes at PHASE_STEP cycles each.
    localparam int TIMEOUT_COUPLING = COUPLING_WAIT + 48;
    localparam int TIMEOUT_DECIDE   = TRIM_SETTLE + SIGNAL_WORDS + 24;
    localparam int TIMEOUT_WALK     = 32 * PHASE_STEP + 32;
    localparam int TIMEOUT_SETTLE   = PHASE_SETTLE + 8;
    localparam int TIMEOUT_CHECK    = CHECK_CYCLES + 32;
    localparam int TIMEOUT_WAKE     = SETTLE_CYCLES + 56;
    localparam int TIMEOUT_STEP     = 8;

    // states, read back in STATUS and FAIL_STATE
    localparam logic [4:0] S_IDLE      = 5'd0;
    localparam logic [4:0] S_TRIM_WAIT = 5'd1;
    localparam logic [4:0] S_TRIM_STEP = 5'd2;
    localparam logic [4:0] S_RELEASE   = 5'd3;
    localparam logic [4:0] S_SIGNAL    = 5'd4;
    localparam logic [4:0] S_MOVE      = 5'd5;
    localparam logic [4:0] S_SETTLE    = 5'd6;
    localparam logic [4:0] S_CHECK     = 5'd7;
    localparam logic [4:0] S_SWEEP_END = 5'd8;
    localparam logic [4:0] S_LOCK      = 5'd9;
    localparam logic [4:0] S_LOCKED    = 5'd10;
    localparam logic [4:0] S_SLEEP     = 5'd11;
    localparam logic [4:0] S_WAKE      = 5'd12;
    localparam logic [4:0] S_FAIL      = 5'd13;
    localparam logic [4:0] S_MANUAL    = 5'd14;

    // what a phase check is for
    localparam logic [1:0] JOB_SWEEP  = 2'd0;
    localparam logic [1:0] JOB_LOCK   = 2'd1;
    localparam logic [1:0] JOB_PROBE  = 2'd2;
    localparam logic [1:0] JOB_CENTRE = 2'd3;

    localparam logic [2:0] CAUSE_NONE      = 3'd0;
    localparam logic [2:0] CAUSE_TRIM      = 3'd1;
    localparam logic [2:0] CAUSE_NO_WINDOW = 3'd2;
    localparam logic [2:0] CAUSE_TIMEOUT   = 3'd3;
    localparam logic [2:0] CAUSE_LOS       = 3'd4;

    // Move a sign and magnitude code SIGNAL_CODES down, or up where a code
    // below -23 has no room, so the check's threshold is the same distance
    // from the trimmed one for every slicer.
    function automatic logic [6:0] moved(input logic [6:0] code, input logic up);
        logic signed [7:0] value;
        logic [5:0] magnitude;
        value = code[6] ? -$signed({2'b0, code[5:0]}) : $signed({2'b0, code[5:0]});
        value = up ? value + $signed(8'(SIGNAL_CODES)) : value - $signed(8'(SIGNAL_CODES));
        magnitude = value[7] ? 6'(-value) : 6'(value);
        return {value[7], magnitude};
    endfunction

    function automatic logic room_below(input logic [6:0] code);
        return !code[6] || code[5:0] <= 6'(63 - SIGNAL_CODES);
    endfunction

    logic [11:0] timer;
    logic [1:0]  job;
    logic        los_fail;

    // phase walk
    logic [5:0] phase_target;
    logic [5:0] phase_distance;
    logic [1:0] phase_gap;

    assign phase_distance = phase_target - pi_code;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pi_code <= '0;
            phase_gap <= 2'(PHASE_STEP - 1);
        end else if (phase_gap != 2'(PHASE_STEP - 1)) begin
            phase_gap <= phase_gap + 2'd1;
        end else if (phase_distance != '0) begin
            pi_code <= phase_distance[5] ? pi_code - 6'd1 : pi_code + 6'd1;
            phase_gap <= '0;
        end
    end

    // decisions of the current word, one stage late
    logic [3:0] even_ones;
    logic [3:0] odd_ones;
    logic       word_bad;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            even_ones <= '0;
            odd_ones <= '0;
            word_bad <= 1'b0;
        end else begin
            even_ones <= 4'(word[0]) + 4'(word[2]) + 4'(word[4]) + 4'(word[6])
                       + 4'(word[8]) + 4'(word[10]) + 4'(word[12]) + 4'(word[14]);
            odd_ones <= 4'(word[1]) + 4'(word[3]) + 4'(word[5]) + 4'(word[7])
                      + 4'(word[9]) + 4'(word[11]) + 4'(word[13]) + 4'(word[15]);
            word_bad <= word_los || word_errors != '0;
        end
    end

    // time-out of the current state
    logic [11:0] timeout;
    logic        timed_out;

    always_comb begin
        case (state)
            S_TRIM_WAIT, S_RELEASE: timeout = 12'(TIMEOUT_COUPLING);
            S_TRIM_STEP, S_SIGNAL:  timeout = 12'(TIMEOUT_DECIDE);
            S_MOVE:                 timeout = 12'(TIMEOUT_WALK);
            S_SETTLE:               timeout = 12'(TIMEOUT_SETTLE);
            S_CHECK:                timeout = 12'(TIMEOUT_CHECK);
            S_WAKE:                 timeout = 12'(TIMEOUT_WAKE);
            S_SWEEP_END, S_LOCK:    timeout = 12'(TIMEOUT_STEP);
            default:                timeout = '0;
        endcase
    end

    assign timed_out = timeout != '0 && timer >= timeout;

    // trim
    logic [6:0] trim_even;
    logic [6:0] trim_odd;
    logic [5:0] trim_bit;
    logic [8:0] even_count;
    logic [8:0] odd_count;
    logic       even_up;
    logic       odd_up;
    logic       signal_counting;
    logic       signal_deciding;
    logic       even_high;
    logic       odd_high;
    logic [5:0] even_magnitude;
    logic [5:0] odd_magnitude;
    logic       counting;
    logic       deciding;

    assign counting = timer >= 12'(TRIM_SETTLE) && timer < 12'(TRIM_SETTLE + COUNT_WORDS);
    assign deciding = timer == 12'(TRIM_SETTLE + COUNT_WORDS);
    assign signal_counting = timer >= 12'(TRIM_SETTLE) && timer < 12'(TRIM_SETTLE + SIGNAL_WORDS);
    assign signal_deciding = timer == 12'(TRIM_SETTLE + SIGNAL_WORDS);
    assign even_high = even_count > 9'(MAJORITY);
    assign odd_high = odd_count > 9'(MAJORITY);

    // A trial bit stays while the slicer is still on the side of the sign step.
    assign even_magnitude = even_high == trim_even[6] ? trim_even[5:0] : trim_even[5:0] & ~trim_bit;
    assign odd_magnitude = odd_high == trim_odd[6] ? trim_odd[5:0] : trim_odd[5:0] & ~trim_bit;

    // sweep and window
    logic       dirty;
    logic       clean;
    logic       sweep_single;
    logic       lead_open;
    logic [6:0] lead_width;
    logic [5:0] run_left;
    logic [6:0] run_width;
    logic [5:0] best_left;
    logic [6:0] best_width;
    logic [3:0] best_eq;
    logic [5:0] wrap_left;
    logic [6:0] wrap_width;
    logic [5:0] best_right;
    logic [5:0] best_centre;

    assign clean = !(dirty || word_bad);

    // The run that ends at code 63 joins the one that starts at code 0.
    always_comb begin
        if (lead_open) begin
            wrap_left = '0;
            wrap_width = 7'd64;
        end else begin
            wrap_left = run_left;
            wrap_width = run_width == '0 ? '0 : run_width + lead_width;
        end
    end

    assign best_right = best_left + 6'(best_width - 7'd1);
    assign best_centre = best_left + 6'((best_width - 7'd1) >> 1);

    // wake probes
    logic       probe_right;
    logic       probe_outward;
    logic [2:0] probe_steps;
    logic [5:0] probe_edge;
    logic [5:0] found_left;
    logic [5:0] found_right;
    logic       left_lost;
    logic [5:0] outward;
    logic [5:0] found_edge;
    logic [5:0] window_centre;
    logic [5:0] found_centre;
    logic [5:0] probe_next;
    logic       edge_lost;
    logic       slow_start;

    assign outward = probe_right ? 6'd1 : 6'h3f;
    assign probe_next = clean ? pi_code + outward : pi_code - outward;
    assign found_edge = clean ? pi_code : probe_edge;
    assign window_centre = window_left + ((window_right - window_left) >> 1);
    assign found_centre = left_lost ? found_edge + ((found_right - found_edge) >> 1)
                                    : found_left + ((found_edge - found_left) >> 1);

    // Clean probes step outward and failing ones inward. Going outward the
    // edge is known only once a probe fails, so that side may take one probe
    // beyond MAX_EDGE_DRIFT steps.
    assign edge_lost = probe_steps == 3'(probe_outward ? MAX_EDGE_DRIFT + 1 : MAX_EDGE_DRIFT);
    // The two windows of a bit pair are 32 - W codes apart, 3 codes for a
    // window of 29, so a drift of 4 can put one stored edge inside the other
    // bit's window, where its probes stay clean. A lost left edge is
    // therefore probed again from its stored code moved by the right edge's
    // drift, and the right edge always starts from the left edge's drift.
    logic probe_lost;

    assign probe_lost = job == JOB_PROBE && probe_steps != '0 && probe_outward == clean && edge_lost;
    assign slow_start = job == JOB_CENTRE ? !clean : probe_lost && (probe_right || left_lost);

    // state machine
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= S_IDLE;
            timer <= '0;
            job <= JOB_SWEEP;
            phase_target <= '0;
            eq_code <= '0;
            dac_even <= '0;
            dac_odd <= '0;
            trim_even <= '0;
            trim_odd <= '0;
            trim_bit <= '0;
            even_count <= '0;
            odd_count <= '0;
            even_up <= 1'b0;
            odd_up <= 1'b0;
            fail_cause <= CAUSE_NONE;
            fail_state <= S_IDLE;
            los_fail <= 1'b0;
            slow_wake <= 1'b0;
            dirty <= 1'b0;
            sweep_single <= 1'b0;
            lead_open <= 1'b1;
            lead_width <= '0;
            run_left <= '0;
            run_width <= '0;
            best_left <= '0;
            best_width <= '0;
            best_eq <= '0;
            window_left <= '0;
            window_right <= '0;
            window_eq <= '0;
            probe_right <= 1'b0;
            probe_outward <= 1'b0;
            probe_steps <= '0;
            probe_edge <= '0;
            found_left <= '0;
            found_right <= '0;
            left_lost <= 1'b0;
        end else begin
            if (timer != '1)
                timer <= timer + 12'd1;

            if (manual) begin
                if (state != S_MANUAL) begin
                    state <= S_MANUAL;
                    timer <= '0;
                end
                eq_code <= manual_eq;
                dac_even <= manual_dac_even;
                dac_odd <= manual_dac_odd;
                phase_target <= manual_phase;

            end else if (!enable) begin
                if (state != S_IDLE) begin
                    state <= S_IDLE;
                    timer <= '0;
                end

            end else if (train_start) begin
                state <= S_TRIM_WAIT;
                timer <= '0;
                eq_code <= '0;
                trim_even <= '0;
                trim_odd <= '0;
                dac_even <= '0;
                dac_odd <= '0;
                trim_bit <= '0;
                even_count <= '0;
                odd_count <= '0;
                fail_cause <= CAUSE_NONE;
                fail_state <= S_IDLE;
                los_fail <= 1'b0;
                slow_wake <= 1'b0;

            end else if (timed_out) begin
                state <= S_FAIL;
                timer <= '0;
                fail_cause <= CAUSE_TIMEOUT;
                fail_state <= state;

            end else begin
                case (state)
                    S_MANUAL: begin
                        state <= S_IDLE;
                        timer <= '0;
                    end

                    S_TRIM_WAIT:
                        if (timer == 12'(COUPLING_WAIT - 1)) begin
                            state <= S_TRIM_STEP;
                            timer <= '0;
                        end

                    // Step 0 takes the sign at magnitude 0, steps 1 to 6 one
                    // magnitude bit each, MSB first.
                    S_TRIM_STEP: begin
                        if (counting) begin
                            even_count <= even_count + 9'(even_ones);
                            odd_count <= odd_count + 9'(odd_ones);
                        end
                        if (deciding) begin
                            timer <= '0;
                            even_count <= '0;
                            odd_count <= '0;
                            trim_bit <= trim_bit >> 1;
                            if (trim_bit == '0) begin
                                trim_even <= {even_high, 6'b100000};
                                trim_odd <= {odd_high, 6'b100000};
                                dac_even <= {even_high, 6'b100000};
                                dac_odd <= {odd_high, 6'b100000};
                                trim_bit <= 6'b100000;
                            end else begin
                                trim_even[5:0] <= even_magnitude | (trim_bit >> 1);
                                trim_odd[5:0] <= odd_magnitude | (trim_bit >> 1);
                                dac_even[5:0] <= even_magnitude | (trim_bit >> 1);
                                dac_odd[5:0] <= odd_magnitude | (trim_bit >> 1);
                            end
                            if (trim_bit == 6'b000001) begin
                                if (&even_magnitude || &odd_magnitude) begin
                                    state <= S_FAIL;
                                    fail_cause <= CAUSE_TRIM;
                                    fail_state <= state;
                                end else begin
                                    state <= S_RELEASE;
                                end
                            end
                        end
                    end

                    S_RELEASE:
                        if (timer == 12'(COUPLING_WAIT - 1)) begin
                            state <= S_SIGNAL;
                            timer <= '0;
                            even_up <= !room_below(trim_even);
                            odd_up <= !room_below(trim_odd);
                            dac_even <= moved(trim_even, !room_below(trim_even));
                            dac_odd <= moved(trim_odd, !room_below(trim_odd));
                        end

                    S_SIGNAL: begin
                        if (signal_counting) begin
                            even_count <= even_count + 9'(even_up ? 4'd8 - even_ones : even_ones);
                            odd_count <= odd_count + 9'(odd_up ? 4'd8 - odd_ones : odd_ones);
                        end
                        if (signal_deciding) begin
                            timer <= '0;
                            even_count <= '0;
                            odd_count <= '0;
                            dac_even <= trim_even;
                            dac_odd <= trim_odd;
                            if (even_count < 9'(SIGNAL_BEYOND) && odd_count < 9'(SIGNAL_BEYOND)) begin
                                state <= S_FAIL;
                                fail_cause <= CAUSE_LOS;
                                fail_state <= state;
                                los_fail <= 1'b1;
                            end else begin
                                state <= S_MOVE;
                                job <= JOB_SWEEP;
                                sweep_single <= 1'b0;
                                eq_code <= '0;
                                phase_target <= '0;
                                best_left <= '0;
                                best_width <= '0;
                                best_eq <= '0;
                                lead_open <= 1'b1;
                                lead_width <= '0;
                                run_width <= '0;
                            end
                        end
                    end

                    S_MOVE:
                        if (pi_code == phase_target) begin
                            state <= S_SETTLE;
                            timer <= '0;
                        end

                    S_SETTLE:
                        if (timer == 12'(PHASE_SETTLE - 1)) begin
                            state <= S_CHECK;
                            timer <= '0;
                            dirty <= 1'b0;
                        end

                    S_CHECK: begin
                        dirty <= dirty || word_bad;
                        if (timer == 12'(CHECK_CYCLES - 1)) begin
                            timer <= '0;
                            case (job)
                                JOB_SWEEP: begin
                                    if (clean) begin
                                        if (run_width == '0)
                                            run_left <= pi_code;
                                        run_width <= run_width + 7'd1;
                                        if (lead_open)
                                            lead_width <= lead_width + 7'd1;
                                    end else begin
                                        if (run_width > best_width) begin
                                            best_left <= run_left;
                                            best_width <= run_width;
                                            best_eq <= eq_code;
                                        end
                                        run_width <= '0;
                                        lead_open <= 1'b0;
                                    end
                                    if (pi_code == 6'd63) begin
                                        state <= S_SWEEP_END;
                                    end else begin
                                        state <= S_MOVE;
                                        phase_target <= pi_code + 6'd1;
                                    end
                                end

                                JOB_LOCK: begin
                                    if (clean) begin
                                        state <= S_LOCKED;
                                    end else begin
                                        state <= S_FAIL;
                                        fail_cause <= CAUSE_NO_WINDOW;
                                        fail_state <= state;
                                    end
                                end

                                JOB_PROBE: begin
                                    state <= S_MOVE;
                                    probe_steps <= probe_steps + 3'd1;
                                    if (clean)
                                        probe_edge <= pi_code;
                                    if (probe_steps == '0) begin
                                        probe_outward <= clean;
                                        phase_target <= probe_next;
                                    end else if (probe_outward == clean) begin
                                        phase_target <= probe_next;
                                    end else if (!probe_right && !left_lost) begin
                                        found_left <= found_edge;
                                        probe_right <= 1'b1;
                                        probe_outward <= 1'b0;
                                        probe_steps <= '0;
                                        phase_target <= window_right + (found_edge - window_left);
                                    end else if (probe_right && left_lost) begin
                                        found_right <= found_edge;
                                        probe_right <= 1'b0;
                                        probe_outward <= 1'b0;
                                        probe_steps <= '0;
                                        phase_target <= window_left + (found_edge - window_right);
                                    end else begin
                                        job <= JOB_CENTRE;
                                        window_left <= left_lost ? found_edge : found_left;
                                        window_right <= left_lost ? found_right : found_edge;
                                        phase_target <= found_centre;
                                    end

                                    if (probe_lost && !probe_right && !left_lost) begin
                                        left_lost <= 1'b1;
                                        probe_right <= 1'b1;
                                        probe_outward <= 1'b0;
                                        probe_steps <= '0;
                                        phase_target <= window_right;
                                    end
                                end

                                JOB_CENTRE:
                                    if (clean)
                                        state <= S_LOCKED;
                            endcase

                            if (slow_start) begin
                                state <= S_MOVE;
                                job <= JOB_SWEEP;
                                slow_wake <= 1'b1;
                                sweep_single <= 1'b1;
                                phase_target <= '0;
                                best_width <= '0;
                                lead_open <= 1'b1;
                                lead_width <= '0;
                                run_width <= '0;
                            end
                        end
                    end

                    S_SWEEP_END: begin
                        timer <= '0;
                        if (wrap_width > best_width) begin
                            best_left <= wrap_left;
                            best_width <= wrap_width;
                            best_eq <= eq_code;
                        end
                        lead_open <= 1'b1;
                        lead_width <= '0;
                        run_width <= '0;
                        if (sweep_single || eq_code == 4'd15) begin
                            state <= S_LOCK;
                        end else begin
                            state <= S_MOVE;
                            eq_code <= eq_code + 4'd1;
                            phase_target <= '0;
                        end
                    end

                    S_LOCK: begin
                        timer <= '0;
                        if (best_width < 7'(MIN_WINDOW)) begin
                            state <= S_FAIL;
                            fail_cause <= CAUSE_NO_WINDOW;
                            fail_state <= state;
                        end else begin
                            state <= S_MOVE;
                            job <= JOB_LOCK;
                            eq_code <= best_eq;
                            phase_target <= best_centre;
                            window_left <= best_left;
                            window_right <= best_right;
                            window_eq <= best_eq;
                        end
                    end

                    S_LOCKED:
                        if (sleep) begin
                            state <= S_SLEEP;
                            timer <= '0;
                        end

                    S_SLEEP:
                        if (!sleep) begin
                            state <= S_WAKE;
                            timer <= '0;
                            slow_wake <= 1'b0;
                        end

                    S_WAKE:
                        if (timer == 12'(SETTLE_CYCLES - 1)) begin
                            state <= S_MOVE;
                            timer <= '0;
                            probe_right <= 1'b0;
                            probe_outward <= 1'b0;
                            probe_steps <= '0;
                            left_lost <= 1'b0;
                            if (best_width == 7'd64) begin
                                job <= JOB_CENTRE;
                                phase_target <= window_centre;
                            end else begin
                                job <= JOB_PROBE;
                                phase_target <= window_left;
                            end
                        end

                    default: ;
                endcase
            end
        end
    end

    // lane controls and status, decoded one cycle after the state
    logic cycle_count;
    logic [3:0] cycle_prescale;

    assign cycle_count = !(state == S_IDLE || state == S_LOCKED || state == S_SLEEP
                           || state == S_FAIL || state == S_MANUAL);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pd <= 1'b0;
            pd_ctle3 <= 1'b0;
            settle <= 1'b0;
            trained <= 1'b0;
            busy <= 1'b0;
            fail <= 1'b0;
        end else begin
            pd <= state == S_SLEEP;
            pd_ctle3 <= state == S_TRIM_WAIT || state == S_TRIM_STEP;
            settle <= (state == S_TRIM_WAIT || state == S_RELEASE || state == S_WAKE)
                      && timer < 12'(SETTLE_CYCLES);
            trained <= state == S_LOCKED || state == S_SLEEP;
            busy <= cycle_count;
            fail <= state == S_FAIL;
        end
    end

    // Loss of signal from the checker is kept only while the phase rests
    // and the slicers run, because sweeps and sleep give runs of zeros. It
    // must last LOS_WORDS words in a row: one wrong bit can join two runs of
    // zeros into at most 61 (PRBS31) or 13 (PRBS7), which flags three words
    // at most, while a silent or stuck far end flags every word.
    logic       los_seen;
    logic [1:0] los_words;

    assign los = los_fail || los_seen;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            los_seen <= 1'b0;
            los_words <= '0;
        end else begin
            los_words <= word_los ? (los_words == 2'(LOS_WORDS - 1) ? los_words : los_words + 2'd1) : '0;
            if (errors_clear || train_start)
                los_seen <= 1'b0;
            else if (word_los && los_words == 2'(LOS_WORDS - 1) && !cycle_count && state != S_SLEEP)
                los_seen <= 1'b1;
        end
    end

    // training and wake time, in units of 16 cycles
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cycles <= '0;
            cycle_prescale <= '0;
        end else if ((!manual && enable && train_start) || (state == S_SLEEP && !sleep)) begin
            cycles <= '0;
            cycle_prescale <= '0;
        end else if (cycle_count) begin
            cycle_prescale <= cycle_prescale + 4'd1;
            if (cycle_prescale == 4'hf && cycles != '1)
                cycles <= cycles + 16'd1;
        end
    end

endmodule
