//======================================================================
// moudet_ctrl_reset_tb.sv    unknown-output test through reset
//======================================================================

`timescale 1ns / 1ps

module moudet_ctrl_reset_tb;

    localparam real PERIOD = 50.0;

    logic       clk      = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n    = 1'bx;
    logic       en       = 1'bx;
    logic [1:0] test_sel = 2'bxx;
    logic       lock     = 1'bx;
    wire        bias_en, hold, sel_out, sel_vg, sel_vp, buf_en, ready;

    logic       armed    = 1'b0;
    logic [6:0] unknown  = 7'd0;
    int         samples  = 0;
    int         count    = 0;

    always #(PERIOD / 2) if (clock_on) clk = ~clk;

    moudet_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .en       (en),
        .test_sel (test_sel),
        .lock     (lock),
        .bias_en  (bias_en),
        .hold     (hold),
        .sel_out  (sel_out),
        .sel_vg   (sel_vg),
        .sel_vp   (sel_vp),
        .buf_en   (buf_en),
        .ready    (ready)
    );

    wire [6:0] outputs = {bias_en, hold, sel_out, sel_vg, sel_vp, buf_en, ready};

    //------------------------------------------------------------------
    // Output sampling
    //------------------------------------------------------------------

    always #1 if (armed) begin
        for (int i = 0; i < 7; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
        samples = samples + 1;
    end

    //------------------------------------------------------------------
    // Sequence
    //------------------------------------------------------------------

    initial begin
        // reset with no clock and unknown inputs
        #10.3 rst_n = 1'b0;
        #0.2  armed = 1'b1;
        #40;

        // clock with the inputs still unknown
        clock_on = 1'b1;
        #(6 * PERIOD);

        // release with idle inputs
        en       = 1'b0;
        test_sel = 2'd0;
        lock     = 1'b0;
        #(2 * PERIOD + 7.0) rst_n = 1'b1;
        #(20 * PERIOD);

        // reset again with active inputs, then release
        en       = 1'b1;
        test_sel = 2'd3;
        lock     = 1'b1;
        #(40 * PERIOD + 13.0) rst_n = 1'b0;
        #(4 * PERIOD + 21.0)  rst_n = 1'b1;
        #(40 * PERIOD);

        for (int i = 0; i < 7; i++) count = count + unknown[i];
        if (samples == 0) count = 7;
        $display("reset_unknowns = %0d", count);
        $finish;
    end

endmodule
