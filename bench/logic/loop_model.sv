// Behavioural loop for the Icarus logic bench
//
// Stands in for the analog loop while the logic is developed without ngspice. The
// oscillator is a band table of frequencies at vl and vh, linear in vctrl between
// them and moved by the supply through ks; it is integrated as the divided phase,
// so fdiv comes out directly. The PFD and pump act as one charge per reference
// cycle, placed at the exact edge times, into R, C1 and C2. A cold start can give the pump
// its trim bits' Icp*R, the filter's R, C1 and C2, and a table of the up current against time
// from power-up (up_file, the up source over the down source): each edge pair then delivers up
// for the reset overlap treset_ns plus any lead, and down for treset_ns plus any lag.
`timescale 1ns/1ps
module loop_model (
    output logic       ref_clk,
    output logic       fdiv,
    output logic       above,
    output logic       below,
    output logic       out_high,
    output logic       out_low,
    output logic       in_window,
    input  logic       ring_en,
    input  logic       pump_en,
    input  logic       cancel_req,
    input  logic [1:0] preset,
    input  logic [4:0] band,
    input  logic [5:0] icp,
    input  logic [3:0] nsel,
    input  logic       trigger
);
    localparam real STEP = 0.05;           // ns
    localparam real RES = 16e3;
    localparam real C1 = 7e-12;
    localparam real C2 = 0.15e-12;
    localparam real TAU_PRESET = 4.0;      // ns, 2 mV in 20 ns from a 0.14 V step
    localparam real UNIT = 16.0 / 348.0;   // Icp*R per code over vdd
    localparam real WINDOW = 0.070;        // ns, half width of the lock window

    real f_low [0:31];
    real f_high [0:31];
    real vdd_cal, ks, gc, offset_above, offset_below;
    real supply_step, ripple, ripple_hz, ease_ns, eased;
    real jump_ns;
    real res, cap1, cap2, treset_ns;
    real icpr_bit [0:5];
    logic bits_given;
    string up_file;
    real up_t [0:4095];
    real up_r [0:4095];
    integer up_points;

    real vctrl, v1, vdd, phase, freq, now;
    real t_ref, t_div, error_ns;
    logic up, dn;
    logic jumped;
    logic window_ok;

    integer table_file, status, index;
    real low_value, high_value;

    initial begin
        if (!$value$plusargs("vdd=%f", vdd_cal)) vdd_cal = 0.7;
        if (!$value$plusargs("ks=%f", ks)) ks = 4e9;
        if (!$value$plusargs("gc=%f", gc)) gc = 0.983;
        if (!$value$plusargs("offset_above=%f", offset_above)) offset_above = 0.0;
        if (!$value$plusargs("offset_below=%f", offset_below)) offset_below = 0.0;
        if (!$value$plusargs("supply_step=%f", supply_step)) supply_step = 0.0;
        if (!$value$plusargs("ripple=%f", ripple)) ripple = 0.0;
        if (!$value$plusargs("ripple_hz=%f", ripple_hz)) ripple_hz = 1e6;
        if (!$value$plusargs("jump_ns=%f", jump_ns)) jump_ns = 0.0;
        if (!$value$plusargs("ease_ns=%f", ease_ns)) ease_ns = 10.0;

        if (!$value$plusargs("res=%f", res)) res = RES;
        if (!$value$plusargs("cap1=%f", cap1)) cap1 = C1;
        if (!$value$plusargs("cap2=%f", cap2)) cap2 = C2;
        if (!$value$plusargs("treset_ns=%f", treset_ns)) treset_ns = 0.0;
        bits_given = 1'b1;
        for (index = 0; index < 6; index = index + 1) begin
            if ($value$plusargs($sformatf("icpr%0d=%%f", index), low_value))
                icpr_bit[index] = low_value;
            else
                bits_given = 1'b0;
        end
        up_points = 0;
        if ($value$plusargs("up_file=%s", up_file)) begin
            table_file = $fopen(up_file, "r");
            if (table_file == 0) begin
                $display("loop_model: no %0s", up_file);
                $finish;
            end
            while (!$feof(table_file) && up_points < 4096) begin
                status = $fscanf(table_file, "%f %f\n", low_value, high_value);
                if (status == 2) begin
                    up_t[up_points] = low_value;
                    up_r[up_points] = high_value;
                    up_points = up_points + 1;
                end else if (!$feof(table_file)) begin
                    $display("loop_model: %0s unreadable after %0d points", up_file, up_points);
                    $finish;
                end
            end
            $fclose(table_file);
            if (up_points < 2) begin
                $display("loop_model: %0s holds %0d points", up_file, up_points);
                $finish;
            end
        end

        $display("loop_model: pump Icp*R from %0s, %0d points of up current",
                 bits_given ? "the given bits" : "the nominal unit", up_points);

        table_file = $fopen("bands.txt", "r");
        if (table_file == 0) begin
            $display("loop_model: no bands.txt");
            $finish;
        end
        for (index = 0; index < 32; index = index + 1) begin
            status = $fscanf(table_file, "%f %f\n", low_value, high_value);
            if (status != 2) begin
                $display("loop_model: bands.txt ends at band %0d", index);
                $finish;
            end
            f_low[index] = low_value;
            f_high[index] = high_value;
        end

        vdd = vdd_cal;
        vctrl = 0.5 * vdd;
        v1 = vctrl;
        phase = 0.0;
        t_ref = 0.0;
        t_div = 0.0;
        up = 1'b0;
        dn = 1'b0;
        jumped = 1'b0;
        eased = 0.0;
        window_ok = 1'b0;
        ref_clk = 1'b0;
        fdiv = 1'b0;
        above = 1'b0;
        below = 1'b0;
        out_high = 1'b0;
        out_low = 1'b0;
        in_window = 1'b0;
    end

    // Reference, with one half period stretched for a phase step when the trigger line rises
    always begin
        #2.0 ref_clk = 1'b1;
        #2.0 ref_clk = 1'b0;
        if (!jumped && trigger) begin
            jumped = 1'b1;
            #(jump_ns);
        end
    end

    // PFD: the later edge ends the pulse and delivers its charge
    function automatic real pump_icpr();
        integer bit_index;
        real sum;
        if (!bits_given)
            return icp * UNIT * vdd;
        sum = 0.0;
        for (bit_index = 0; bit_index < 6; bit_index = bit_index + 1)
            if (icp[bit_index])
                sum = sum + icpr_bit[bit_index];
        return sum;
    endfunction

    // the up source over the down source at a time from power-up, linear between table points
    function automatic real up_scale(input real t_ns);
        integer k;
        if (t_ns <= up_t[0])
            return up_r[0];
        for (k = 1; k < up_points; k = k + 1)
            if (t_ns <= up_t[k])
                return up_r[k - 1] + (up_r[k] - up_r[k - 1]) * (t_ns - up_t[k - 1]) / (up_t[k] - up_t[k - 1]);
        return up_r[up_points - 1];
    endfunction

    task automatic deliver(input real width_ns);
        real charge, current;
        if (pump_en) begin
            current = gc * pump_icpr() / res;
            if (up_points > 0)
                charge = current * 1e-9 * (up_scale($realtime) * (treset_ns + (width_ns > 0.0 ? width_ns : 0.0))
                                            - (treset_ns + (width_ns < 0.0 ? -width_ns : 0.0)));
            else
                charge = current * width_ns * 1e-9;
            vctrl = vctrl + charge / cap2;
        end
        error_ns = width_ns;
        window_ok = (width_ns < WINDOW) && (width_ns > -WINDOW);
    endtask

    always @(posedge ref_clk) begin
        t_ref = $realtime;
        if (up)
            window_ok = 1'b0;
        if (dn) begin
            dn = 1'b0;
            deliver(-(t_ref - t_div));
        end else begin
            up = 1'b1;
        end
    end

    // Window and comparators change on the falling reference edge, as in the circuit,
    // so the logic never samples them on the edge at which they move.
    always @(negedge ref_clk) begin
        in_window = window_ok && !up;
        above     = vctrl > 0.7 * vdd + offset_above;
        below     = vctrl < 0.3 * vdd + offset_below;
        out_high  = vctrl > 0.8 * vdd;
        out_low   = vctrl < 0.2 * vdd;
    end

    // Oscillator, divider and filter
    always begin
        #(STEP);
        now = $realtime;
        // the supply step eases in as the trigger line's RC does in the d_cosim deck
        eased = eased + ((trigger ? 1.0 : 0.0) - eased) * (1.0 - $exp(-STEP / ease_ns));
        vdd = vdd_cal + eased * supply_step
              + 0.5 * ripple * $sin(6.283185307 * ripple_hz * now * 1e-9);

        if (preset != 2'b00) begin
            real tap;
            tap = (preset == 2'b01) ? 0.3 * vdd : (preset == 2'b10) ? 0.5 * vdd : 0.7 * vdd;
            vctrl = tap + (vctrl - tap) * $exp(-STEP / TAU_PRESET);
            v1 = tap + (v1 - tap) * $exp(-STEP / TAU_PRESET);
        end else begin
            real current;
            current = (vctrl - v1) / res;
            vctrl = vctrl - current * STEP * 1e-9 / cap2;
            v1 = v1 + current * STEP * 1e-9 / cap1;
        end

        // the pump cannot drive vctrl past the rails
        if (vctrl > vdd) vctrl = vdd;
        if (vctrl < 0.0) vctrl = 0.0;

        if (ring_en) begin
            freq = f_low[band] + (vctrl - 0.3 * vdd_cal) / (0.4 * vdd_cal) * (f_high[band] - f_low[band])
                   + ks * (vdd - vdd_cal);
            if (freq < 1e8)
                freq = 1e8;
            phase = phase + freq / (16 + nsel) * STEP * 1e-9;
            if (phase >= 1.0) begin
                phase = phase - 1.0;
                t_div = now - phase / (freq / (16 + nsel)) * 1e9;
                fdiv = 1'b1;
                if (up) begin
                    up = 1'b0;
                    deliver(t_div - t_ref);
                end else begin
                    if (dn)
                        window_ok = 1'b0;
                    dn = 1'b1;
                end
            end else if (phase >= 0.5) begin
                fdiv = 1'b0;
            end
        end else begin
            fdiv = 1'b0;
            dn = 1'b0;
        end
    end
endmodule
