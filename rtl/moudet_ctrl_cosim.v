//======================================================================
// moudet_ctrl_cosim.v    scalar-port wrapper for ngspice d_cosim
//======================================================================

`timescale 1ns / 1ps

// The ports stay scalar and inputs come first, in the order of the
// d_cosim instance's node lists. Through ivlng, vector ports were read
// as constant zero with no warning.
module moudet_ctrl_cosim (
    input  wire clk,
    input  wire rst_n,
    input  wire en,
    input  wire test_sel0,
    input  wire test_sel1,
    input  wire lock,
    output wire bias_en,
    output wire hold,
    output wire sel_out,
    output wire sel_vg,
    output wire sel_vp,
    output wire buf_en,
    output wire ready
);

    moudet_ctrl ctrl (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .test_sel ({test_sel1, test_sel0}),
        .lock     (lock),
        .bias_en  (bias_en),
        .hold     (hold),
        .sel_out  (sel_out),
        .sel_vg   (sel_vg),
        .sel_vp   (sel_vp),
        .buf_en   (buf_en),
        .ready    (ready)
    );

endmodule
