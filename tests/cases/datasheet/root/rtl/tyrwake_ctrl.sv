// made-up control top for the datasheet test
module tyrwake_ctrl (
    input  logic       clk,
    input  logic [3:0] reg_addr,
    output logic [4:0] band
);
endmodule
