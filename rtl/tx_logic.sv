module tx_logic (
    input  logic        ck78,
    input  logic        ck156,
    input  logic        rst_n,
    input  logic [4:0]  bus_addr,
    input  logic [31:0] bus_wdata,
    input  logic        bus_we,
    output logic [31:0] bus_rdata,
    input  logic [31:0] word,
    output logic [15:0] d,
    input  logic        cmp_zcal,
    input  logic        cmp_dcc,
    output logic        zsel,
    output logic        zselb,
    output logic [5:0]  zpub,
    output logic [5:0]  zpd,
    output logic [6:0]  dcc,
    output logic [20:0] sel,
    output logic [20:0] selb,
    output logic        drv_en,
    output logic        busy
);

    logic        start;
    logic        start_write;
    logic        update_write;
    logic        drv_enable;
    logic        prbs_enable;
    logic        train;
    logic [3:0]  preset;
    logic [2:0]  override;
    logic [6:0]  dcc_forced;
    logic [5:0]  zpu_forced;
    logic [5:0]  zpd_forced;
    logic [7:0]  zcal_interval;
    logic [7:0]  dcc_interval;
    logic [5:0]  loop_status;
    logic [6:0]  dcc_code;
    logic [5:0]  zpu_code;
    logic [5:0]  zpd_code;
    logic        zcal_decision;
    logic        dcc_decision;
    logic [31:0] prbs_word;
    logic [4:0]  npre;
    logic [4:0]  npost;
    logic [5:0]  nmain;
    logic [5:0]  update_status;
    logic        rst78_n;
    logic        rst156_n;

    // rst_n is asynchronous to both clocks: asserted at once, released through two flops
    sync2 reset78 (.ck(ck78), .rst_n(rst_n), .in(1'b1), .out(rst78_n));
    sync2 reset156 (.ck(ck156), .rst_n(rst_n), .in(1'b1), .out(rst156_n));

    registers regs (
        .ck(ck78), .rst_n(rst78_n),
        .addr(bus_addr), .wdata(bus_wdata), .we(bus_we), .rdata(bus_rdata),
        .start(start), .start_write(start_write), .update_write(update_write),
        .drv_enable(drv_enable), .prbs_enable(prbs_enable), .train(train), .preset(preset),
        .override(override),
        .dcc_forced(dcc_forced), .zpu_forced(zpu_forced), .zpd_forced(zpd_forced),
        .zcal_interval(zcal_interval), .dcc_interval(dcc_interval),
        .status({drv_en, loop_status, busy}),
        .dcc_code(dcc_code), .zpu_code(zpu_code), .zpd_code(zpd_code),
        .update_status(update_status), .npre(npre), .npost(npost), .nmain(nmain)
    );

    // comparator outputs
    sync2 zcal_sync (.ck(ck78), .rst_n(rst78_n), .in(cmp_zcal), .out(zcal_decision));
    sync2 dcc_sync (.ck(ck78), .rst_n(rst78_n), .in(cmp_dcc), .out(dcc_decision));

    sequencer seq (
        .ck(ck78), .rst_n(rst78_n), .start(start), .override(override),
        .dcc_forced(dcc_forced), .zpu_forced(zpu_forced), .zpd_forced(zpd_forced),
        .zcal_interval(zcal_interval), .dcc_interval(dcc_interval),
        .cmp_zcal(zcal_decision), .cmp_dcc(dcc_decision),
        .busy(busy), .zsel(zsel),
        .dcc_code(dcc_code), .zpu_code(zpu_code), .zpd_code(zpd_code),
        .status(loop_status)
    );

    assign zselb = ~zsel;
    assign zpub = ~zpu_code;
    assign zpd = zpd_code;
    assign dcc = dcc_code;

    always_ff @(posedge ck78 or negedge rst78_n) begin
        if (!rst78_n)
            drv_en <= 1'b0;
        else
            drv_en <= drv_enable && !busy && !start_write;
    end

    // data path
    prbs7 prbs (.ck(ck78), .rst_n(rst78_n), .enable(drv_en && prbs_enable), .word(prbs_word));

    gearbox split (
        .ck78(ck78), .ck156(ck156), .rst78_n(rst78_n), .rst156_n(rst156_n),
        .word(drv_en ? (prbs_enable ? prbs_word : word) : 32'd0),
        .d(d)
    );

    // equaliser taps
    ffe_update coefficients (
        .ck(ck78), .rst_n(rst78_n), .write(update_write), .request(bus_wdata), .busy(busy),
        .preset(preset), .npre(npre), .npost(npost), .nmain(nmain), .status(update_status)
    );

    ffe_presets presets (
        .ck(ck78), .rst_n(rst78_n), .index(preset), .train(train), .npre(npre), .npost(npost),
        .sel(sel), .selb(selb)
    );

endmodule
