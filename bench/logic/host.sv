// Register host and trace writer for the logic benches
`timescale 1ns/1ps
module logic_host (
    input  logic       clk,
    input  logic       fdiv,
    output logic       rst_n,
    output logic       reg_we,
    output logic [3:0] reg_addr,
    output logic [7:0] reg_wdata,
    input  logic [7:0] reg_rdata,
    input  logic       bias_en,
    input  logic       ring_en,
    input  logic       pump_en,
    input  logic       cancel_req,
    input  logic [1:0] preset,
    input  logic [4:0] band,
    input  logic [5:0] icp,
    input  logic [3:0] nsel,
    input  logic       lock,
    input  logic       cal_fail,
    input  logic       in_window,
    input  logic       out_high,
    input  logic       out_low,
    output logic       trigger,
    output logic       done
);
    // The script holds one step a line: cycle, operation and two numbers.
    // w ADDR DATA writes, r ADDR reads, m CYCLES times ref and fdiv edges,
    // k 0 waits for lock, k 1 for cal_fail, k 2 for lock to drop, v raises the trigger
    // line for the loop's supply or phase step, and e ends the run. Cycles count from
    // the last k.
    integer script, trace, status;
    integer cycle, base, next_cycle, first, second;
    reg [7:0] operation;
    logic     script_done;

    logic [2:0]  sensed;
    logic [1:0]  read_pending;
    logic [3:0]  read_addr;

    integer      measure_left;
    real         ref_first, ref_last, div_first, div_last;
    integer      ref_edges, div_edges;
    logic        measuring;
    integer      release_cycle;   // rst_n rises at this ref edge, the first being edge 0

    initial begin
        rst_n = 1'b0;
        if (!$value$plusargs("rst_cycle=%d", release_cycle))
            release_cycle = 4;
        reg_we = 1'b0;
        reg_addr = 4'd0;
        reg_wdata = 8'd0;
        cycle = 0;
        base = 0;
        done = 1'b0;
        trigger = 1'b0;
        read_pending = 2'b00;
        sensed = 3'b000;
        measuring = 1'b0;
        measure_left = 0;
        script = $fopen("script.txt", "r");
        trace = $fopen("trace.txt", "w");
        if (script == 0) begin
            $display("logic_host: no script.txt");
            script_done = 1'b1;
        end else begin
            script_done = 1'b0;
            status = $fscanf(script, "%d %c %d %d\n", next_cycle, operation, first, second);
            if (status != 4)
                script_done = 1'b1;
        end
    end

    // Trace every change of the outputs
    always @(lock or cal_fail or cancel_req or ring_en or pump_en or preset or band or icp or nsel or bias_en)
        if (trace != 0)
            $fwrite(trace, "o %0.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d\n", $realtime,
                    lock, cal_fail, cancel_req, ring_en, pump_en, preset, band, icp, nsel, bias_en);

    // Edge timing for the frequency error
    always @(posedge fdiv)
        if (measuring) begin
            if (div_edges == 0)
                div_first = $realtime;
            div_last = $realtime;
            div_edges = div_edges + 1;
        end

    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (cycle == release_cycle)
            rst_n <= 1'b1;

        // Window and monitor inputs as the sequencer reads them at this edge, after the
        // synchronisers. The model's comparators can move within a picosecond of ref, so
        // the raw inputs would race the first flop.
        if (rst_n && {in_window, out_high, out_low} !== sensed) begin
            sensed = {in_window, out_high, out_low};
            $fwrite(trace, "i %0.3f %0d %0d %0d\n", $realtime, in_window, out_high, out_low);
        end

        // read data follows its address by one cycle
        read_pending <= {read_pending[0], 1'b0};
        if (read_pending[1])
            $fwrite(trace, "r %0.3f %0d %0d\n", $realtime, read_addr, reg_rdata);

        if (measuring) begin
            if (ref_edges == 0)
                ref_first = $realtime;
            ref_last = $realtime;
            ref_edges = ref_edges + 1;
            if (measure_left == 0) begin
                measuring <= 1'b0;
                $fwrite(trace, "m %0.3f %0d %0.6f %0d %0.6f\n", $realtime,
                        ref_edges - 1, ref_last - ref_first, div_edges - 1, div_last - div_first);
            end
            measure_left <= measure_left - 1;
        end

        reg_we <= 1'b0;
        if (!script_done && cycle >= base + next_cycle && (operation != "k" ||
            (first == 0 ? lock : first == 1 ? cal_fail : !lock))) begin
            case (operation)
                "k": begin
                    base = cycle;
                    $fwrite(trace, "k %0.3f\n", $realtime);
                end
                "v": begin
                    trigger <= 1'b1;
                    $fwrite(trace, "v %0.3f\n", $realtime);
                end
                "e": begin
                    done <= 1'b1;
                    $fwrite(trace, "e %0.3f\n", $realtime);
                    $fflush(trace);
                end
                "w": begin
                    reg_we    <= 1'b1;
                    reg_addr  <= first[3:0];
                    reg_wdata <= second[7:0];
                    $fwrite(trace, "w %0.3f %0d %0d\n", $realtime, first, second);
                end
                "r": begin
                    reg_addr  <= first[3:0];
                    read_addr <= first[3:0];
                    read_pending <= 2'b01;
                end
                "m": begin
                    measuring    <= 1'b1;
                    measure_left <= first;
                    ref_edges = 0;
                    div_edges = 0;
                end
                default: $fwrite(trace, "x %0.3f unknown step\n", $realtime);
            endcase
            status = $fscanf(script, "%d %c %d %d\n", next_cycle, operation, first, second);
            if (status != 4)
                script_done <= 1'b1;
        end
    end

    // the trace is flushed often, because a co-simulation may end without a final block
    always @(posedge clk)
        if (trace != 0 && cycle % 256 == 0)
            $fflush(trace);
endmodule
