// Calibration controller packed into one input and one output vector for ngspice d_cosim.

`timescale 1ns / 1ps

module cal_sar_cosim (
    input  logic [4:0]  in_bits,   // clk rst_n recal decision sample
    output logic [13:0] out_bits   // code[5:0] done cal_limit cal_hold cal_step cal_strobe cal_fast cal_start cal_restore
);

    logic [5:0] code;
    logic       done;
    logic       cal_limit;
    logic       cal_hold;
    logic       cal_step;
    logic       cal_strobe;
    logic       cal_fast;
    logic       cal_start;
    logic       cal_restore;

    cal_sar controller (
        .clk        (in_bits[4]),
        .rst_n      (in_bits[3]),
        .recal      (in_bits[2]),
        .decision   (in_bits[1]),
        .sample     (in_bits[0]),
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

    assign out_bits = {code, done, cal_limit, cal_hold, cal_step, cal_strobe, cal_fast, cal_start, cal_restore};

endmodule
