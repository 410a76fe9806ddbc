module registers (
    input  logic        ck,
    input  logic        rst_n,
    input  logic [4:0]  addr,
    input  logic [31:0] wdata,
    input  logic        we,
    output logic [31:0] rdata,
    output logic        start,
    output logic        start_write,
    output logic        update_write,
    output logic        drv_enable,
    output logic        prbs_enable,
    output logic        train,
    output logic [3:0]  preset,
    output logic [2:0]  override,
    output logic [6:0]  dcc_forced,
    output logic [5:0]  zpu_forced,
    output logic [5:0]  zpd_forced,
    output logic [7:0]  zcal_interval,
    output logic [7:0]  dcc_interval,
    input  logic [7:0]  status,
    input  logic [6:0]  dcc_code,
    input  logic [5:0]  zpu_code,
    input  logic [5:0]  zpd_code,
    input  logic [5:0]  update_status,
    input  logic [4:0]  npre,
    input  logic [4:0]  npost,
    input  logic [5:0]  nmain
);

    `include "calibration.svh"

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] STATUS = 3'd1;
    localparam logic [2:0] CODES = 3'd2;
    localparam logic [2:0] TIMING = 3'd3;
    localparam logic [2:0] UPDATE = 3'd4;

    // word registers, addr[1:0] ignored
    logic [2:0] index;
    assign index = addr[4:2];
    assign start_write = we && index == CTRL && wdata[0];
    assign update_write = we && index == UPDATE;

    always_ff @(posedge ck or negedge rst_n) begin
        if (!rst_n) begin
            start <= 1'b0;
            drv_enable <= 1'b1;
            prbs_enable <= 1'b0;
            train <= 1'b0;
            preset <= '0;
            override <= '0;
            dcc_forced <= 7'd64;
            zpu_forced <= 6'd32;
            zpd_forced <= 6'd32;
            zcal_interval <= ZCAL_INTERVAL;
            dcc_interval <= DCC_INTERVAL;
        end else begin
            start <= start_write;
            if (we) begin
                case (index)
                    CTRL: begin
                        drv_enable <= wdata[1];
                        prbs_enable <= wdata[2];
                        train <= wdata[3];
                        preset <= wdata[7:4];
                        override <= wdata[10:8];
                    end
                    CODES: begin
                        zpu_forced <= wdata[5:0];
                        zpd_forced <= wdata[13:8];
                        dcc_forced <= wdata[22:16];
                    end
                    TIMING: begin
                        zcal_interval <= wdata[7:0];
                        dcc_interval <= wdata[15:8];
                    end
                    default: ;
                endcase
            end
        end
    end

    always_ff @(posedge ck or negedge rst_n) begin
        if (!rst_n)
            rdata <= '0;
        else
            case (index)
                CTRL: rdata <= {21'd0, override, preset, train, prbs_enable, drv_enable, 1'b0};
                STATUS: rdata <= {24'd0, status};
                CODES: rdata <= {9'd0, dcc_code, 2'd0, zpd_code, 2'd0, zpu_code};
                TIMING: rdata <= {16'd0, dcc_interval, zcal_interval};
                UPDATE: rdata <= {2'd0, nmain, 3'd0, npost, 3'd0, npre, 2'd0, update_status};
                default: rdata <= '0;
            endcase
    end

endmodule
