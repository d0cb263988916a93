// The logic and its register host behind one input and one output vector for d_cosim
`timescale 1ns/1ps
module logic_cosim (
    input  logic [6:0]  inputs,
    output logic [24:0] outputs
);
    logic       ref_clk, fdiv, above, below, out_high, out_low, in_window;
    logic       rst_n, reg_we;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata, reg_rdata;
    logic       bias_en, ring_en, pump_en, cancel_req, lock, cal_fail, trigger, done;
    logic [1:0] preset;
    logic [4:0] band;
    logic [5:0] icp;
    logic [3:0] nsel;

    // the most significant bit is the first node of each list in the deck
    assign {ref_clk, fdiv, above, below, out_high, out_low, in_window} = inputs;
    assign outputs = {bias_en, ring_en, pump_en, cancel_req, preset, band, icp, nsel, lock, cal_fail,
                      trigger, done};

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
endmodule
