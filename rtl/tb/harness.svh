logic        ck156 = 1'b0;
logic        ck78 = 1'b0;
logic        rst_n = 1'b1;
logic [4:0]  bus_addr = 5'h04;
logic [31:0] bus_wdata = '0;
logic        bus_we = 1'b0;
logic [31:0] bus_rdata;
logic [31:0] word = '0;
logic [15:0] d;
logic        cmp_zcal = 1'b0;
logic        cmp_dcc = 1'b0;
logic        zsel;
logic        zselb;
logic [5:0]  zpub;
logic [5:0]  zpd;
logic [6:0]  dcc;
logic [20:0] sel;
logic [20:0] selb;
logic        drv_en;
logic        busy;
int          cycle = 0;

localparam logic [4:0] CTRL = 5'h00;
localparam logic [4:0] STATUS = 5'h04;
localparam logic [4:0] CODES = 5'h08;
localparam logic [4:0] TIMING = 5'h0C;
localparam logic [4:0] UPDATE = 5'h10;

// ck78 follows ck156 by a divider's clock-to-output delay
always #3.2 ck156 = !ck156;
always @(posedge ck156) ck78 <= #0.3 !ck78;
always @(posedge ck78) if (rst_n) cycle <= cycle + 1;

tx_logic dut (.*);

// the logic leaves reset on the second ck78 rising edge after rst_n rises, and
// takes bus writes from then on
task automatic reset_logic();
    #1 rst_n = 1'b0;
    repeat (3) @(negedge ck78);
    rst_n = 1'b1;
    repeat (2) @(negedge ck78);
endtask

task automatic bus_write(input logic [4:0] addr, input logic [31:0] data);
    @(negedge ck78);
    bus_addr = addr;
    bus_wdata = data;
    bus_we = 1'b1;
    @(negedge ck78);
    bus_we = 1'b0;
    bus_addr = STATUS;
endtask

task automatic bus_read(input logic [4:0] addr, output logic [31:0] data);
    @(negedge ck78);
    bus_addr = addr;
    @(negedge ck78);
    data = bus_rdata;
    bus_addr = STATUS;
endtask
