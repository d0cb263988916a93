// Sequencer: band search, gain trim, lock, standby and wake
//
// After reset the sequencer waits 1.5 us with the pump disabled, while the pump's
// balance loop brings its up source from the supply to the down source's current,
// then searches the 32 bands by successive approximation
// against the window comparator, with the loop closed in bypass for 1 us per
// band, then counts fdiv over 1024 ref cycles with vctrl preset to vl and to vh.
// The counts pick the band whose lock point lies nearest the middle of the window
// and set the pump trim, and the loop is closed from vm until in_window holds for
// 32 cycles. Loss of lock, standby, timeouts and register writes re-enter the
// sequence at the step they need.
`timescale 1ns/1ps
module tyrwake_seq #(
    parameter int TRIM_K      = 1812,   // icp * (count at vh - count at vl), see the logic notes
    parameter int T_START     = 16,
    parameter int T_POWERUP   = 375,    // 1.5 us from rst_n before the first search, see the logic notes
    parameter int T_RESTART   = 4,
    parameter int T_PRESET    = 5,      // 20 ns at 250 MHz
    parameter int T_TRY       = 250,    // 1 us per band
    parameter int T_SETTLE    = 16,
    parameter int T_COUNT     = 1024,
    parameter int LOCK_RUN    = 32,
    parameter int ACQ_TIMEOUT = 1024,
    parameter int MONITOR     = 256,
    parameter int RETRIES     = 4
) (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        above,
    input  logic        below,
    input  logic        out_high,
    input  logic        out_low,
    input  logic        in_window,
    input  logic [13:0] fdiv_count,

    input  logic        standby,
    input  logic [1:0]  cancel_mode,
    input  logic        band_override,
    input  logic [4:0]  band_forced,
    input  logic        icp_override,
    input  logic        n_written,
    input  logic        band_written,

    output logic        bias_en,
    output logic        ring_en,
    output logic        pump_en,
    output logic        cancel_req,
    output logic [1:0]  preset,
    output logic [4:0]  band,
    output logic [5:0]  icp_trim,
    output logic        lock,
    output logic        cal_fail,
    output logic        busy,
    output logic [15:0] count_low,
    output logic [15:0] count_high
);
    typedef enum logic [3:0] {
        START, TRY_PRESET, TRY_CLOSE, MEAS_SET, MEAS_COUNT, COMPARE, PICK, TRIM,
        CLOSE_PRESET, ACQUIRE, LOCKED, FAIL, STANDBY, WAKE_PRESET, WAKE_RING
    } state_t;

    localparam logic [1:0] PRESET_OFF = 2'b00;
    localparam logic [1:0] PRESET_VL  = 2'b01;
    localparam logic [1:0] PRESET_VM  = 2'b10;
    localparam logic [1:0] PRESET_VH  = 2'b11;

    localparam logic [1:0] CANCEL_AUTO = 2'd0;
    localparam logic [1:0] CANCEL_ON   = 2'd2;

    localparam logic signed [15:0] TARGET = 16'sd1024;

    state_t       state;
    logic [10:0]  timer;
    logic [10:0]  warmup;        // cycles left of the wait after reset

    // search
    logic [4:0]   band_reg;
    logic [4:0]   sar_code;
    logic [4:0]   trial;
    logic [2:0]   sar_bit;
    logic         sixth;

    // measurement
    logic [4:0]   band_a, band_b;
    logic         pair;
    logic         meas_slot;
    logic         meas_high;
    logic [13:0]  count_start;
    logic [13:0]  low_a, high_a, low_b, high_b;
    logic signed [33:0] nearness;
    logic         a_nearer;

    // trim
    logic [15:0]  remainder;
    logic [15:0]  divisor;
    logic [6:0]   quotient;
    logic         calibrated;

    // lock
    logic [5:0]   run;
    logic [10:0]  waited;
    logic [8:0]   outside;
    logic [14:0]  history;
    logic [2:0]   retries;

    // Lock points of the two measured bands, span = c_h - c_l and offset = 1024 - c_l
    logic signed [15:0] span_a, span_b, offset_a, offset_b, twice_a, twice_b;
    logic        [15:0] distance_a, distance_b;
    logic               early_a, late_a, good_a, good_b;

    always_comb begin
        span_a     = $signed({2'b00, high_a}) - $signed({2'b00, low_a});
        span_b     = $signed({2'b00, high_b}) - $signed({2'b00, low_b});
        offset_a   = TARGET - $signed({2'b00, low_a});
        offset_b   = TARGET - $signed({2'b00, low_b});
        early_a    = span_a > 0 && 4 * offset_a < span_a;
        late_a     = span_a > 0 && 4 * offset_a > 3 * span_a;
        good_a     = span_a > 0 && offset_a >= 0 && offset_a <= span_a;
        good_b     = span_b > 0 && offset_b >= 0 && offset_b <= span_b;

        // |2x - 1| * span of each
        twice_a    = 2 * offset_a - span_a;
        twice_b    = 2 * offset_b - span_b;
        distance_a = $unsigned(twice_a < 0 ? -twice_a : twice_a);
        distance_b = $unsigned(twice_b < 0 ? -twice_b : twice_b);
    end

    // Band comparison, one bit of each span a cycle, most significant first. After 16
    // cycles nearness = distance_a * span_b - distance_b * span_a, so a is nearer the middle
    // when it is not positive. Two 16 by 16 products in one cycle cost most of the logic's area.
    logic [3:0]         compare_bit;
    logic               span_bit_a, span_bit_b;
    logic signed [33:0] nearness_next;

    assign compare_bit = timer[3:0];

    always_comb begin
        span_bit_a    = span_a[compare_bit];
        span_bit_b    = span_b[compare_bit];
        nearness_next = 2 * nearness + (span_bit_b ? $signed({18'd0, distance_a}) : 34'sd0)
                                     - (span_bit_a ? $signed({18'd0, distance_b}) : 34'sd0);
    end

    logic [13:0] counted;
    assign counted = fdiv_count - count_start;

    logic [15:0] window_next;
    logic [4:0]  misses;
    integer      bit_index;

    always_comb begin
        window_next = {history, ~in_window};
        misses = '0;
        for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1)
            misses = misses + {4'd0, window_next[bit_index]};
    end

    // Search step: below (too fast) keeps the trial bit, above (too slow) clears it
    logic [4:0] kept;
    assign kept = (below && !above) ? trial : sar_code;

    // Which measured band to take, or another to measure
    logic measure_b, take_a, fail;

    always_comb begin
        measure_b = 1'b0;
        take_a    = 1'b0;
        fail      = 1'b0;
        if (band_override) begin
            // a forced band is kept whatever its counts say
            take_a = 1'b1;
        end else if (!meas_slot) begin
            if (pair || (early_a && band_a != 5'd31) || (late_a && band_a != 5'd0)) begin
                measure_b = 1'b1;
            end else begin
                take_a = 1'b1;
                fail   = !good_a;
            end
        end else begin
            take_a = good_a ? (!good_b || a_nearer) : (!good_b && a_nearer);
            fail   = !good_a && !good_b;
        end
    end

    // Sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= START;
            timer       <= 11'(T_START - 1);
            warmup      <= 11'(T_POWERUP - 1);
            band_reg    <= 5'd16;
            sar_code    <= '0;
            trial       <= 5'd16;
            sar_bit     <= 3'd4;
            sixth       <= 1'b0;
            band_a      <= '0;
            band_b      <= '0;
            pair        <= 1'b0;
            meas_slot   <= 1'b0;
            meas_high   <= 1'b0;
            count_start <= '0;
            low_a       <= '0;
            high_a      <= '0;
            low_b       <= '0;
            high_b      <= '0;
            nearness    <= '0;
            a_nearer    <= 1'b0;
            remainder   <= '0;
            divisor     <= '0;
            quotient    <= '0;
            icp_trim    <= 6'd28;
            calibrated  <= 1'b0;
            run         <= '0;
            waited      <= '0;
            outside     <= '0;
            history     <= '0;
            retries     <= '0;
            count_low   <= '0;
            count_high  <= '0;
        end else begin
            if (timer != 0)
                timer <= timer - 1'b1;
            if (warmup != 0)
                warmup <= warmup - 1'b1;

            if (n_written || band_written) begin
                calibrated <= 1'b0;
                retries    <= '0;
            end

            if (standby) begin
                state <= STANDBY;

            end else if (state == STANDBY) begin
                state <= WAKE_PRESET;
                timer <= 11'(T_PRESET - 1);

            end else if (n_written || band_written) begin
                state <= START;
                timer <= 11'(T_RESTART - 1);

            end else begin
                case (state)
                    // The first search after reset also waits for warmup: with the pump disabled
                    // its balance loop brings the up source from the supply to the down source's
                    // current in at most 0.72 us at the corners and crossings (pump block note).
                    // With band and icp both forced there is nothing to measure.
                    START: if (timer == 0 && warmup == 0) begin
                        if (band_override && icp_override) begin
                            band_reg   <= band_forced;
                            calibrated <= 1'b1;
                            state      <= CLOSE_PRESET;
                            timer      <= 11'(T_PRESET - 1);
                        end else if (band_override) begin
                            calibrated <= 1'b0;
                            band_a    <= band_forced;
                            band_reg  <= band_forced;
                            pair      <= 1'b0;
                            meas_slot <= 1'b0;
                            meas_high <= 1'b0;
                            state     <= MEAS_SET;
                            timer     <= 11'(T_SETTLE - 1);
                        end else begin
                            calibrated <= 1'b0;
                            sar_code <= '0;
                            sar_bit  <= 3'd4;
                            sixth    <= 1'b0;
                            trial    <= 5'd16;
                            band_reg <= 5'd16;
                            state    <= TRY_PRESET;
                            timer    <= 11'(T_PRESET - 1);
                        end
                    end

                    TRY_PRESET: if (timer == 0) begin
                        state <= TRY_CLOSE;
                        timer <= 11'(T_TRY - 1);
                    end

                    // above: band too slow, so the code must fall; below: too fast
                    TRY_CLOSE: if (timer == 0) begin
                        if (!above && !below) begin
                            band_a    <= trial;
                            pair      <= 1'b0;
                            meas_slot <= 1'b0;
                            meas_high <= 1'b0;
                            state     <= MEAS_SET;
                            timer     <= 11'(T_SETTLE - 1);
                        end else if (!sixth) begin
                            sar_code <= kept;
                            if (sar_bit == 0) begin
                                sixth    <= 1'b1;
                                trial    <= kept;
                                band_reg <= kept;
                            end else begin
                                sar_bit  <= sar_bit - 1'b1;
                                trial    <= kept | (5'd1 << (sar_bit - 1'b1));
                                band_reg <= kept | (5'd1 << (sar_bit - 1'b1));
                            end
                            state <= TRY_PRESET;
                            timer <= 11'(T_PRESET - 1);
                        end else begin
                            // the sixth step ends between two bands, or at an end of the bank
                            if (below && !above) begin
                                band_a <= trial;
                                band_b <= trial + 1'b1;
                                pair   <= trial != 5'd31;
                            end else begin
                                band_a <= (trial == 5'd0) ? trial : trial - 1'b1;
                                band_b <= trial;
                                pair   <= trial != 5'd0;
                            end
                            band_reg  <= (below && !above) || trial == 5'd0 ? trial : trial - 1'b1;
                            meas_slot <= 1'b0;
                            meas_high <= 1'b0;
                            state     <= MEAS_SET;
                            timer     <= 11'(T_SETTLE - 1);
                        end
                    end

                    MEAS_SET: if (timer == 0) begin
                        count_start <= fdiv_count;
                        state       <= MEAS_COUNT;
                        timer       <= 11'(T_COUNT - 1);
                    end

                    MEAS_COUNT: if (timer == 0) begin
                        case ({meas_slot, meas_high})
                            2'b00: low_a  <= counted;
                            2'b01: high_a <= counted;
                            2'b10: low_b  <= counted;
                            2'b11: high_b <= counted;
                        endcase
                        if (!meas_high) begin
                            meas_high <= 1'b1;
                            state     <= MEAS_SET;
                            timer     <= 11'(T_SETTLE - 1);
                        end else if (meas_slot) begin
                            nearness <= '0;
                            state    <= COMPARE;
                            timer    <= 11'd15;
                        end else begin
                            state <= PICK;
                        end
                    end

                    COMPARE: begin
                        nearness <= nearness_next;
                        if (timer == 0) begin
                            a_nearer <= span_b <= 0 || (span_a > 0 && nearness_next <= 0);
                            state    <= PICK;
                        end
                    end

                    PICK: begin
                        if (measure_b) begin
                            if (!pair)
                                band_b <= early_a ? band_a + 1'b1 : band_a - 1'b1;
                            band_reg  <= pair ? band_b : (early_a ? band_a + 1'b1 : band_a - 1'b1);
                            meas_slot <= 1'b1;
                            meas_high <= 1'b0;
                            state     <= MEAS_SET;
                            timer     <= 11'(T_SETTLE - 1);
                        end else begin
                            band_reg   <= take_a ? band_a : band_b;
                            count_low  <= {2'b00, take_a ? low_a : low_b};
                            count_high <= {2'b00, take_a ? high_a : high_b};
                            remainder  <= 16'(2 * TRIM_K) + $unsigned(take_a ? span_a : span_b);
                            divisor    <= $unsigned(take_a ? span_a : span_b) << 1;
                            quotient   <= '0;
                            if (fail)
                                state <= FAIL;
                            else
                                state <= TRIM;
                        end
                    end

                    // icp = round(TRIM_K / span) by repeated subtraction, at most 64 steps
                    TRIM: begin
                        if (remainder >= divisor && quotient < 7'd64) begin
                            remainder <= remainder - divisor;
                            quotient  <= quotient + 1'b1;
                        end else begin
                            icp_trim   <= quotient < 7'd14 ? 6'd14 : quotient > 7'd63 ? 6'd63 : quotient[5:0];
                            calibrated <= 1'b1;
                            state      <= CLOSE_PRESET;
                            timer      <= 11'(T_PRESET - 1);
                        end
                    end

                    CLOSE_PRESET: if (timer == 0) begin
                        run     <= '0;
                        waited  <= '0;
                        outside <= '0;
                        state   <= ACQUIRE;
                    end

                    // lock only counts with vctrl inside the monitor taps
                    ACQUIRE: begin
                        run     <= (in_window && !out_high && !out_low) ? run + 1'b1 : '0;
                        waited  <= waited + 1'b1;
                        outside <= (out_high || out_low) ? outside + 1'b1 : '0;
                        if (in_window && !out_high && !out_low && run == 6'(LOCK_RUN - 1)) begin
                            history <= '0;
                            outside <= '0;
                            retries <= '0;
                            state   <= LOCKED;
                        end else if (waited == 11'(ACQ_TIMEOUT - 1) ||
                                     ((out_high || out_low) && outside == 9'(MONITOR - 1))) begin
                            // a rerun or cal_fail drops the trim, so a standby before the next trim
                            // wakes into a new search and not into a trial band
                            calibrated <= 1'b0;
                            if (retries < 3'(RETRIES))
                                retries <= retries + 1'b1;
                            if (band_override || retries >= 3'(RETRIES - 1)) begin
                                state <= FAIL;
                            end else begin
                                state <= START;
                                timer <= 11'(T_RESTART - 1);
                            end
                        end
                    end

                    // 4 of the last 16 cycles out of the window, or vctrl outside the monitor taps
                    LOCKED: begin
                        history <= window_next[14:0];
                        outside <= (out_high || out_low) ? outside + 1'b1 : '0;
                        if ((out_high || out_low) && outside == 9'(MONITOR - 1)) begin
                            calibrated <= 1'b0;
                            if (band_override)
                                state <= FAIL;
                            else
                                state <= START;
                            timer <= 11'(T_RESTART - 1);
                        end else if (misses >= 5'd4) begin
                            run     <= '0;
                            waited  <= '0;
                            outside <= '0;
                            state   <= ACQUIRE;
                        end
                    end

                    FAIL: ;

                    WAKE_PRESET: if (timer == 0) begin
                        state <= WAKE_RING;
                        timer <= 11'(T_PRESET - 1);
                    end

                    WAKE_RING: if (timer == 0) begin
                        if (calibrated) begin
                            run     <= '0;
                            waited  <= '0;
                            outside <= '0;
                            state   <= ACQUIRE;
                        end else begin
                            state <= START;
                            timer <= 11'(T_RESTART - 1);
                        end
                    end

                    default: state <= START;
                endcase
            end
        end
    end

    // Outputs, registered from the state
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bias_en    <= 1'b1;
            ring_en    <= 1'b1;
            pump_en    <= 1'b0;
            cancel_req <= 1'b0;
            preset     <= PRESET_VM;
            band       <= 5'd16;
            lock       <= 1'b0;
            cal_fail   <= 1'b0;
            busy       <= 1'b1;
        end else begin
            bias_en  <= 1'b1;
            ring_en  <= !(state == STANDBY || state == WAKE_PRESET);
            pump_en  <= state == TRY_CLOSE || state == ACQUIRE || state == LOCKED;
            lock     <= state == LOCKED;
            cal_fail <= state == FAIL;
            band     <= band_reg;
            busy     <= state == START || state == TRY_PRESET || state == TRY_CLOSE || state == MEAS_SET ||
                        state == MEAS_COUNT || state == COMPARE || state == PICK || state == TRIM;

            case (state)
                TRY_CLOSE, ACQUIRE, LOCKED, STANDBY: preset <= PRESET_OFF;
                MEAS_SET, MEAS_COUNT:                preset <= meas_high ? PRESET_VH : PRESET_VL;
                default:                             preset <= PRESET_VM;
            endcase

            case (cancel_mode)
                CANCEL_AUTO: cancel_req <= state == LOCKED;
                // Forced on still waits for the lock window, because a pump pulse that ends
                // outside S1 would land on pump_out while it has no capacitor.
                CANCEL_ON:   cancel_req <= state == LOCKED ||
                                           (state == ACQUIRE && in_window && !out_high && !out_low);
                default:     cancel_req <= 1'b0;
            endcase
        end
    end
endmodule
