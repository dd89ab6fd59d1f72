//======================================================================
// moudet_ctrl.sv    start-up, test select and ready logic
//======================================================================

`timescale 1ns / 1ps

module moudet_ctrl #(
    parameter int HOLD_CYCLES  = 8,
    parameter int LOCK_CYCLES  = 16,
    parameter int QUIET_CYCLES = 50
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic [1:0] test_sel,
    input  logic       lock,
    output logic       bias_en,
    output logic       hold,
    output logic       sel_out,
    output logic       sel_vg,
    output logic       sel_vp,
    output logic       buf_en,
    output logic       ready
);

    localparam int HOLD_BITS  = $clog2(HOLD_CYCLES + 1);
    localparam int LOCK_BITS  = $clog2(LOCK_CYCLES + 1);
    localparam int QUIET_BITS = $clog2(QUIET_CYCLES + 1);

    logic [1:0]            reset_pipe;
    logic                  reset_n;
    logic [1:0]            en_pipe;
    logic [1:0]            lock_pipe;
    logic [1:0]            sel_meta;
    logic [1:0]            sel_sync;
    logic [1:0]            sel_last;
    logic [1:0]            sel_code;
    logic                  sel_change;
    logic                  en_sync;
    logic                  lock_sync;
    logic                  active;
    logic [HOLD_BITS-1:0]  hold_count;
    logic [LOCK_BITS-1:0]  lock_count;
    logic [QUIET_BITS-1:0] quiet_count;
    logic [2:0]            wanted;
    logic [2:0]            select;

    //------------------------------------------------------------------
    // Reset synchroniser
    //------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= '0;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    //------------------------------------------------------------------
    // Input synchronisers
    //------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            en_pipe   <= '0;
            lock_pipe <= '0;
            sel_meta  <= '0;
            sel_sync  <= '0;
            sel_last  <= '0;
        end else begin
            en_pipe   <= {en_pipe[0], en};
            lock_pipe <= {lock_pipe[0], lock};
            sel_meta  <= test_sel;
            sel_sync  <= sel_meta;
            sel_last  <= sel_sync;
        end

    assign en_sync   = en_pipe[1];
    assign lock_sync = lock_pipe[1];

    // The two select bits are synchronised apart and may land a cycle
    // apart, so a code is taken only once two samples agree.
    assign sel_change = (sel_sync == sel_last) && (sel_sync != sel_code);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)        sel_code <= '0;
        else if (sel_change) sel_code <= sel_sync;

    //------------------------------------------------------------------
    // Bias enable and pre-charge hold
    //------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            bias_en    <= 1'b0;
            hold       <= 1'b0;
            hold_count <= '0;
        end else if (!en_sync) begin
            bias_en    <= 1'b0;
            hold       <= 1'b0;
            hold_count <= '0;
        end else if (!bias_en) begin
            bias_en    <= 1'b1;
            hold       <= 1'b1;
        end else if (hold) begin
            hold_count <= hold_count + 1'b1;
            if (hold_count == HOLD_BITS'(HOLD_CYCLES - 1))
                hold <= 1'b0;
        end

    assign active = bias_en && !hold;

    //------------------------------------------------------------------
    // Ready
    //------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            lock_count <= '0;
        else if (!active || !lock_sync)
            lock_count <= '0;
        else if (lock_count != LOCK_BITS'(LOCK_CYCLES))
            lock_count <= lock_count + 1'b1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            quiet_count <= '0;
        else if (sel_change)
            quiet_count <= QUIET_BITS'(QUIET_CYCLES - 1);
        else if (quiet_count != '0)
            quiet_count <= quiet_count - 1'b1;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) ready <= 1'b0;
        else          ready <= en_sync && active && lock_sync && !sel_change
                               && lock_count == LOCK_BITS'(LOCK_CYCLES)
                               && quiet_count == '0;

    //------------------------------------------------------------------
    // Test selects, break before make
    //------------------------------------------------------------------

    always_comb begin
        wanted = 3'b000;
        if (en_sync)
            case (sel_code)
                2'd1:    wanted = 3'b001;
                2'd2:    wanted = 3'b010;
                2'd3:    wanted = 3'b100;
                default: wanted = 3'b000;
            endcase
    end

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)                               select <= '0;
        else if (select == wanted || select == '0)  select <= wanted;
        else                                        select <= '0;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) buf_en <= 1'b0;
        else          buf_en <= en_sync && sel_code != 2'd0;

    assign sel_out = select[0];
    assign sel_vg  = select[1];
    assign sel_vp  = select[2];

endmodule
