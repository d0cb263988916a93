// Behavioural loop for the Icarus logic bench
//
// Stands in for the analog loop while the logic is developed without ngspice. The
// oscillator is a band table of frequencies at vl and vh, linear in vctrl between
// them and moved by the supply through ks; it is integrated as the divided phase,
// so fdiv comes out directly. The PFD and pump act as one charge per reference
// cycle, placed at the exact edge times, into R, C1 and C2. A cold start can give the pump
// its trim bits' Icp*R, the filter's R, C1 and C2, and the up source's gate pg as a state that
// starts at pg_start and moves at the rate that a table gives at each pg, one table with
// pump_en low (rate_off_file) and one with it high (rate_on_file); a third table gives the up
// source's share of the down current at each pg (share_file). Each edge pair then delivers up for
// the reset overlap treset_ns plus any lead, and down for treset_ns plus any lag.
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
    // tables against pg: 0 the share, 1 the rate with pump_en low, 2 with it high (V/ns)
    string table_name [0:2];
    real table_x [0:2][0:1023];
    real table_y [0:2][0:1023];
    integer table_points [0:2];
    logic pg_given;
    real pg;
    string table_path;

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
        pg_given = $value$plusargs("pg_start=%f", pg);
        table_name[0] = "share_file";
        table_name[1] = "rate_off_file";
        table_name[2] = "rate_on_file";
        for (index = 0; index < 3; index = index + 1) begin
            table_points[index] = 0;
            if (pg_given) begin
                if (!$value$plusargs($sformatf("%0s=%%s", table_name[index]), table_path)) begin
                    $display("loop_model: pg_start given without %0s", table_name[index]);
                    $finish;
                end
                read_table(index, table_path);
            end
        end

        $display("loop_model: pump Icp*R from %0s, pg tables of %0d, %0d and %0d points",
                 bits_given ? "the given bits" : "the nominal unit", table_points[0],
                 table_points[1], table_points[2]);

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

    // one table of x, y rows in rising x
    task automatic read_table(input integer which, input string name);
        integer file, got;
        real x, y;
        file = $fopen(name, "r");
        if (file == 0) begin
            $display("loop_model: no %0s", name);
            $finish;
        end
        while (!$feof(file) && table_points[which] < 1024) begin
            got = $fscanf(file, "%f %f\n", x, y);
            if (got == 2 && (table_points[which] == 0 || x > table_x[which][table_points[which] - 1])) begin
                table_x[which][table_points[which]] = x;
                table_y[which][table_points[which]] = y;
                table_points[which] = table_points[which] + 1;
            end else if (!$feof(file) || got == 2) begin
                $display("loop_model: %0s unreadable after %0d rows", name, table_points[which]);
                $finish;
            end
        end
        $fclose(file);
        if (table_points[which] < 2) begin
            $display("loop_model: %0s holds %0d rows", name, table_points[which]);
            $finish;
        end
    endtask

    // a table at x, linear between rows and held at its ends
    function automatic real lookup(input integer which, input real x);
        integer k;
        if (x <= table_x[which][0])
            return table_y[which][0];
        for (k = 1; k < table_points[which]; k = k + 1)
            if (x <= table_x[which][k])
                return table_y[which][k - 1] + (table_y[which][k] - table_y[which][k - 1])
                       * (x - table_x[which][k - 1]) / (table_x[which][k] - table_x[which][k - 1]);
        return table_y[which][table_points[which] - 1];
    endfunction

    task automatic deliver(input real width_ns);
        real charge, current;
        if (pump_en) begin
            current = gc * pump_icpr() / res;
            if (pg_given)
                charge = current * 1e-9 * (lookup(0, pg) * (treset_ns + (width_ns > 0.0 ? width_ns : 0.0))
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

        // the up source's gate, at the rate of the pump's state
        if (pg_given)
            pg = pg + lookup(pump_en ? 2 : 1, pg) * STEP;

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
