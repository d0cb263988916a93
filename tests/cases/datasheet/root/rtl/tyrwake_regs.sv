// made-up register port for the datasheet test
module tyrwake_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,
    output logic        standby,
    output logic [3:0]  nsel,
    input  logic        lock
);
    localparam logic [3:0] ADDR_CONTROL = 4'h0;
    localparam logic [3:0] ADDR_STATUS  = 4'h4;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            standby <= 1'b0;
            nsel    <= 4'd4;
        end else begin
            if (reg_we) begin
                case (reg_addr)
                    ADDR_CONTROL: begin
                        standby <= reg_wdata[0];
                        nsel    <= reg_wdata[7:4];
                    end
                    default: ;
                endcase
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= 8'd0;
        end else begin
            case (reg_addr)
                ADDR_CONTROL: reg_rdata <= {nsel, 3'd0, standby};
                ADDR_STATUS:  reg_rdata <= {7'd0, lock};
                default:      reg_rdata <= 8'd0;
            endcase
        end
    end
endmodule
