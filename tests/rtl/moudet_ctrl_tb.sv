//======================================================================
// moudet_ctrl_tb.sv    self-checking controller testbench
//======================================================================

`timescale 1ns / 1ps

module moudet_ctrl_tb;

    localparam real PERIOD       = 50.0;
    localparam int  HOLD_CYCLES  = 8;
    localparam int  LOCK_CYCLES  = 16;
    localparam int  QUIET_CYCLES = 50;
    localparam real HOLD_LIMIT   = 600.0;
    localparam real LOCK_DELAY   = 1313.0;
    localparam real KICK_TIME    = 300.0;
    localparam real NEVER        = -1.0e9;

    logic       clk       = 1'b0;
    logic       rst_n     = 1'b0;
    logic       en        = 1'b0;
    logic [1:0] test_sel  = 2'd0;
    logic       lock_kill = 1'b0;
    wire        lock;
    wire        bias_en, hold, sel_out, sel_vg, sel_vp, buf_en, ready;

    int failures = 0;
    int checking = 0;
    int total    = 0;

    always #(PERIOD / 2) clk = ~clk;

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

    //------------------------------------------------------------------
    // Behavioural macro
    //------------------------------------------------------------------

    // The loops lock a set time after the bias is switched on and lose
    // lock at once when it goes off. Lock may also come during the hold,
    // so one run uses a short delay. Selecting vp kicks that line and
    // drops lock for a while.
    logic bias_on;
    logic locked     = 1'b0;
    logic kicked     = 1'b0;
    real  lock_delay = LOCK_DELAY;
    real  bias_since = NEVER;
    real  kick_at    = NEVER;

    assign bias_on = bias_en === 1'b1;

    always @(bias_on) bias_since = $realtime;
    always @(posedge sel_vp) kick_at = $realtime;

    always #1 begin
        locked = bias_on && $realtime - bias_since >= lock_delay;
        kicked = $realtime - kick_at < KICK_TIME;
    end

    assign lock = locked && !kicked && !lock_kill;

    //------------------------------------------------------------------
    // Event times
    //------------------------------------------------------------------

    real en_change_at    = NEVER;
    real en_start_at     = NEVER;
    real sel_change_at   = NEVER;
    real lock_change_at  = NEVER;
    real lock_rise_at    = NEVER;
    real hold_rise_at    = NEVER;
    real hold_fall_at    = NEVER;
    real select_fall_at  = NEVER;
    real reset_change_at = NEVER;

    always @(en) begin
        en_change_at = $realtime;
        if (en) en_start_at = $realtime;
    end

    // The reset synchroniser holds the logic two cycles past the
    // release, and a standing test_sel then counts as a new selection.
    always @(rst_n) begin
        reset_change_at = $realtime;
        if (rst_n && en) en_start_at = $realtime + 2 * PERIOD;
        if (rst_n && test_sel != 2'd0) sel_change_at = $realtime + 2 * PERIOD;
    end

    always @(test_sel) sel_change_at = $realtime;

    always @(lock) begin
        lock_change_at = $realtime;
        if (lock) lock_rise_at = $realtime;
    end

    //------------------------------------------------------------------
    // Check bookkeeping
    //------------------------------------------------------------------

    localparam int KINDS = 12;
    int    passes [KINDS];
    string kind_names [KINDS] = '{"known", "off", "bias_on", "select", "bias_edge",
                                  "hold_width", "ready_on", "ready_lock_drop",
                                  "ready_quiet", "ready_edge", "dead_cycle", "async_reset"};

    task automatic check(input int kind, input logic pass, input string what);
        if (pass === 1'b1) begin
            passes[kind] = passes[kind] + 1;
        end else begin
            failures = failures + 1;
            $display("FAIL %0t ns %s: %s", $time, kind_names[kind], what);
        end
    endtask

    function automatic logic [2:0] decode(input logic [1:0] code);
        case (code)
            2'd1:    decode = 3'b001;
            2'd2:    decode = 3'b010;
            2'd3:    decode = 3'b100;
            default: decode = 3'b000;
        endcase
    endfunction

    wire [2:0] selects = {sel_vp, sel_vg, sel_out};
    wire [6:0] outputs = {bias_en, hold, sel_out, sel_vg, sel_vp, buf_en, ready};

    //------------------------------------------------------------------
    // Mid-cycle checks
    //------------------------------------------------------------------

    always @(negedge clk) if (checking) begin
        real now, since_en, since_sel, since_lock, since_hold, since_reset;
        now         = $realtime;
        since_en    = now - en_change_at;
        since_sel   = now - sel_change_at;
        since_lock  = now - lock_change_at;
        since_hold  = now - hold_fall_at;
        since_reset = now - reset_change_at;

        check(0, !$isunknown(outputs), $sformatf("outputs %b", outputs));

        if (!rst_n)
            check(1, outputs == 7'd0, $sformatf("outputs %b in reset", outputs));

        if (rst_n && since_reset >= 8 * PERIOD) begin
            if (!en && since_en >= 4 * PERIOD)
                check(1, outputs == 7'd0, $sformatf("outputs %b with en low", outputs));

            if (en && since_en >= 4 * PERIOD)
                check(2, bias_en, "bias_en low with en high");

            if (en && since_en >= 4 * PERIOD && since_sel >= 7 * PERIOD) begin
                check(3, selects == decode(test_sel),
                      $sformatf("selects %b for test_sel %0d", selects, test_sel));
                check(3, buf_en == (test_sel != 2'd0),
                      $sformatf("buf_en %b for test_sel %0d", buf_en, test_sel));
            end

            if (en && lock && hold_fall_at > en_start_at && !hold
                    && since_lock >= (LOCK_CYCLES + 4) * PERIOD
                    && since_hold >= (LOCK_CYCLES + 4) * PERIOD
                    && since_sel >= (QUIET_CYCLES + 5) * PERIOD)
                check(6, ready, "ready low with the loops locked and no select change");

            if (!lock && since_lock >= 3 * PERIOD)
                check(7, !ready, "ready high with lock low");

            if (since_sel >= 4 * PERIOD && since_sel < (QUIET_CYCLES + 3) * PERIOD)
                check(8, !ready, $sformatf("ready high %0.0f ns after a select change", since_sel));
        end
    end

    //------------------------------------------------------------------
    // Edge checks
    //------------------------------------------------------------------

    always @(posedge bias_en) if (checking) begin
        real delay;
        delay = $realtime - en_start_at;
        check(4, delay >= 2 * PERIOD && delay <= 3 * PERIOD,
              $sformatf("bias_en %0.1f ns after en", delay));
        #1 check(4, hold === 1'b1, "hold not raised with bias_en");
    end

    always @(posedge hold) hold_rise_at = $realtime;

    always @(negedge hold) begin
        hold_fall_at = $realtime;
        #1 if (checking && bias_en) begin
            check(5, hold_fall_at - hold_rise_at == HOLD_CYCLES * PERIOD,
                  $sformatf("hold high for %0.1f ns", hold_fall_at - hold_rise_at));
            check(5, hold_fall_at - en_start_at <= HOLD_LIMIT,
                  $sformatf("hold fell %0.1f ns after en", hold_fall_at - en_start_at));
        end
    end

    always @(posedge ready) if (checking) begin
        real now;
        now = $realtime;
        check(9, now - lock_rise_at >= (LOCK_CYCLES + 1) * PERIOD,
              $sformatf("ready %0.1f ns after lock", now - lock_rise_at));
        check(9, now - hold_fall_at >= LOCK_CYCLES * PERIOD,
              $sformatf("ready %0.1f ns after hold", now - hold_fall_at));
        check(9, now - sel_change_at >= QUIET_CYCLES * PERIOD,
              $sformatf("ready %0.1f ns after a select change", now - sel_change_at));
    end

    always @(negedge sel_out or negedge sel_vg or negedge sel_vp) select_fall_at = $realtime;

    // Sampled 1 ns late so that a fall at the same instant is seen.
    always @(posedge sel_out or posedge sel_vg or posedge sel_vp) if (checking) begin
        #1;
        check(10, $realtime - 1 - select_fall_at >= PERIOD,
              $sformatf("select made %0.1f ns after a break", $realtime - 1 - select_fall_at));
        check(10, selects == decode(test_sel),
              $sformatf("selects %b made for test_sel %0d", selects, test_sel));
    end

    //------------------------------------------------------------------
    // Stimulus helpers
    //------------------------------------------------------------------

    task automatic cycles(input int count);
        #(count * PERIOD);
    endtask

    task automatic at_phase(input real offset);
        @(posedge clk);
        #(offset);
    endtask

    task automatic wait_ready(input int limit);
        int count;
        count = 0;
        while (ready !== 1'b1 && count < limit) begin
            @(posedge clk);
            count = count + 1;
        end
        check(6, ready === 1'b1, $sformatf("ready not reached in %0d cycles", limit));
    endtask

    //------------------------------------------------------------------
    // Sequence
    //------------------------------------------------------------------

    real phases [4] = '{1.0, 13.0, 26.0, 49.0};

    initial begin
        for (int kind = 0; kind < KINDS; kind++) passes[kind] = 0;

        // reset
        #(7.3 * PERIOD) rst_n = 1'b1;
        checking = 1;
        cycles(10);

        // enable at four clock phases
        foreach (phases[i]) begin
            at_phase(phases[i]);
            en = 1'b1;
            wait_ready(120);
            cycles(5);
            at_phase(phases[(i + 1) % 4]);
            en = 1'b0;
            cycles(12);
        end

        // lock reached during the hold
        lock_delay = 137.0;
        at_phase(22.0);
        en = 1'b1;
        wait_ready(120);
        cycles(5);
        at_phase(3.0);
        en = 1'b0;
        cycles(12);
        lock_delay = LOCK_DELAY;

        // select sequence, bits skewed across a clock edge
        at_phase(7.0);
        en = 1'b1;
        wait_ready(120);
        at_phase(11.0);
        test_sel = 2'd1;
        cycles(20);
        at_phase(PERIOD - 2.0);
        test_sel[1] = 1'b1;
        #3 test_sel[0] = 1'b0;
        cycles(20);
        at_phase(PERIOD - 1.0);
        test_sel[0] = 1'b1;
        cycles(QUIET_CYCLES + 20);
        at_phase(31.0);
        test_sel = 2'd0;
        cycles(QUIET_CYCLES + 20);
        at_phase(PERIOD - 1.5);
        test_sel[0] = 1'b1;
        #2 test_sel[1] = 1'b1;
        cycles(30);
        at_phase(PERIOD - 0.5);
        test_sel[1] = 1'b0;
        cycles(30);
        at_phase(17.0);
        test_sel = 2'd2;
        wait_ready(QUIET_CYCLES + 10);

        // lock lost and regained
        cycles(10);
        at_phase(21.0);
        lock_kill = 1'b1;
        #(200.0) lock_kill = 1'b0;
        wait_ready(LOCK_CYCLES + 10);
        cycles(10);
        at_phase(40.0);
        lock_kill = 1'b1;
        #(2.0 * PERIOD) lock_kill = 1'b0;
        cycles(LOCK_CYCLES + 10);

        // disable with a selection standing, enable again
        at_phase(9.0);
        en = 1'b0;
        cycles(12);
        at_phase(33.0);
        test_sel = 2'd1;
        cycles(12);
        at_phase(5.0);
        en = 1'b1;
        wait_ready(120);

        // enable pulse shorter than the hold
        at_phase(14.0);
        en = 1'b0;
        cycles(12);
        at_phase(14.0);
        en = 1'b1;
        cycles(5);
        en = 1'b0;
        cycles(12);

        // asynchronous reset in operation
        at_phase(29.0);
        en = 1'b1;
        wait_ready(120);
        at_phase(37.0);
        rst_n = 1'b0;
        #1 check(11, outputs == 7'd0, $sformatf("outputs %b 1 ns into reset", outputs));
        cycles(3);
        at_phase(8.0);
        rst_n = 1'b1;
        wait_ready(120);
        cycles(10);

        // every check must have run
        for (int kind = 0; kind < KINDS; kind++) begin
            total = total + passes[kind];
            if (passes[kind] == 0) begin
                failures = failures + 1;
                $display("FAIL check %s never ran", kind_names[kind]);
            end
        end

        $display("checks = %0d", total);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
