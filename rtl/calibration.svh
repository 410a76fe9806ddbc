// reset values of TIMING, in ck78 cycles, read by every bench that models the logic
localparam logic [7:0] ZCAL_INTERVAL = 8'd10;
localparam logic [7:0] DCC_INTERVAL = 8'd16;

// cycles that a restart holds the codes after drv_en falls, while the last word
// leaves the 32:16 stage and the tree
localparam int RESTART_HOLD = 2;

// ck78 cycles that a search may take after its launch to show busy; one that has not
// by then missed its start, and its loop ends with a time-out at mid-scale
localparam int START_WAIT = 4;
