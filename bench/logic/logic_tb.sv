// Icarus bench: the logic around the behavioural loop
`timescale 1ns/1ps
module logic_tb;
    logic       ref_clk, fdiv, above, below, out_high, out_low, in_window;
    logic       rst_n, reg_we;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata, reg_rdata;
    logic       bias_en, ring_en, pump_en, cancel_req, lock, cal_fail, trigger, done;
    logic [1:0] preset;
    logic [4:0] band;
    logic [5:0] icp;
    logic [3:0] nsel;
    real        stop_ns;

    loop_model loop (
        .ref_clk(ref_clk), .fdiv(fdiv), .above(above), .below(below),
        .out_high(out_high), .out_low(out_low), .in_window(in_window),
        .ring_en(ring_en), .pump_en(pump_en), .cancel_req(cancel_req),
        .preset(preset), .band(band), .icp(icp), .nsel(nsel), .trigger(trigger)
    );

    tyrwake_ctrl dut (
        .clk(ref_clk), .rst_n(rst_n), .fdiv(fdiv), .above(above), .below(below),
        .out_high(out_high), .out_low(out_low), .in_window(in_window),
        .reg_we(reg_we), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
        .bias_en(bias_en), .ring_en(ring_en), .pump_en(pump_en), .cancel_req(cancel_req),
        .preset(preset), .band(band), .icp(icp), .nsel(nsel), .lock(lock), .cal_fail(cal_fail)
    );

    logic_host host (
        .clk(ref_clk), .fdiv(fdiv), .rst_n(rst_n), .reg_we(reg_we), .reg_addr(reg_addr),
        .reg_wdata(reg_wdata), .reg_rdata(reg_rdata), .bias_en(bias_en), .ring_en(ring_en),
        .pump_en(pump_en), .cancel_req(cancel_req), .preset(preset), .band(band), .icp(icp),
        .nsel(nsel), .lock(lock), .cal_fail(cal_fail), .in_window(dut.in_window_s),
        .out_high(dut.out_high_s), .out_low(dut.out_low_s), .trigger(trigger), .done(done)
    );

    initial begin
        if (!$value$plusargs("stop_ns=%f", stop_ns))
            stop_ns = 40000.0;
        // the run ends with the host's script, or at stop_ns
        fork
            #(stop_ns);
            @(posedge done);
        join_any
        #1;
        $display("run_complete");
        $finish;
    end
endmodule
