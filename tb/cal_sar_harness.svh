// Controller and its co-simulation wrapper on one set of nets, with the 1 MHz clock.
// The including testbench declares PERIOD and rst_n, whose start value differs between benches.

logic        clk = 1'b0;
logic        recal = 1'b0;
logic        decision = 1'b0;
logic        restore_request = 1'b0;
logic [5:0]  code;
logic        done;
logic        cal_limit;
logic        cal_hold;
logic        cal_step;
logic        cal_strobe;
logic        cal_fast;
logic        cal_start;
logic        cal_restore;
logic [13:0] cosim_bits;

cal_sar dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .recal      (recal),
    .decision   (decision),
    .sample     (restore_request),
    .code       (code),
    .done       (done),
    .cal_limit  (cal_limit),
    .cal_hold   (cal_hold),
    .cal_step   (cal_step),
    .cal_strobe (cal_strobe),
    .cal_fast   (cal_fast),
    .cal_start  (cal_start),
    .cal_restore(cal_restore)
);

cal_sar_cosim wrapper (
    .in_bits  ({clk, rst_n, recal, decision, restore_request}),
    .out_bits (cosim_bits)
);

always #(PERIOD / 2) clk = ~clk;
