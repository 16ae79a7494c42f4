// =============================================================================
// sar_cal.sv
// Offset trim search and start-up sequencer
// =============================================================================

`timescale 1ns / 1ps

module sar_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       bias_ok,
    input  logic       cmp,
    output logic       cal,
    output logic       eq,
    output logic       strobe,
    output logic       ssrel,
    output logic       ready,
    output logic [4:0] trim
);

    // -------------------------------------------------------------------------
    // Sequence, in clk half-periods from the first rising edge after reset
    // -------------------------------------------------------------------------

    typedef struct packed {
        logic       cal;
        logic       eq;
        logic       strobe;
        logic       ssrel;
        logic [4:0] trim;
    } controls_t;

    // cal, eq, strobe, ssrel, trim at mid-scale
    localparam controls_t RESET_STATE = {1'b1, 1'b1, 1'b0, 1'b0, 5'd16};

    localparam int BITS        = 5;
    localparam int FIRST_BIT   = 4;
    localparam int BIT_STEPS   = 3;
    localparam int LAST_RESULT = FIRST_BIT + BITS * BIT_STEPS;
    localparam int CAL_OFF     = LAST_RESULT + 1;
    localparam int SSREL_ON    = LAST_RESULT + 2;
    localparam int READY_ON    = 46;    // leaves VOUT settled at the slow corner
    localparam int LAST_COUNT  = READY_ON / 2 + 1;

    // Each bit opens with the capture of the previous decision and the next
    // trial code, so the strobe and the capture never share an edge.
    function automatic controls_t advance(controls_t now, logic [5:0] step,
                                          logic decision);
        controls_t  next;
        logic [4:0] code;

        next = now;
        code = now.trim;
        for (int b = 0; b < BITS; b++) begin
            if (step == FIRST_BIT + b * BIT_STEPS + 1) next.eq = 1'b0;
            if (step == FIRST_BIT + b * BIT_STEPS + 2) next.strobe = 1'b1;
        end

        for (int b = 1; b <= BITS; b++) begin
            if (step == FIRST_BIT + b * BIT_STEPS) begin
                next.strobe = 1'b0;
                code[BITS - b] = decision;
                if (b < BITS) begin
                    code[BITS - 1 - b] = 1'b1;
                    next.eq = 1'b1;
                end
            end
        end

        next.trim = code;

        if (step == CAL_OFF)  next.cal = 1'b0;
        if (step == SSREL_ON) next.ssrel = 1'b1;
        return next;
    endfunction

    // -------------------------------------------------------------------------
    // Reset synchronisers
    // -------------------------------------------------------------------------

    logic [1:0] en_sync;
    logic [1:0] bias_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge en)
        if (!en) en_sync <= 2'b00;
        else     en_sync <= {en_sync[0], 1'b1};

    always_ff @(posedge clk or negedge bias_ok)
        if (!bias_ok) bias_sync <= 2'b00;
        else          bias_sync <= {bias_sync[0], 1'b1};

    assign run_n = en_sync[1] & bias_sync[1];

    // -------------------------------------------------------------------------
    // Full-period counter
    // -------------------------------------------------------------------------

    logic [4:0] count;
    logic [5:0] rise_step;
    logic [5:0] fall_step;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n)                   count <= '0;
        else if (count != LAST_COUNT) count <= count + 5'd1;

    // The falling edge before the first counted rising edge sees step 63,
    // which matches no event.
    assign rise_step = {count, 1'b0};
    assign fall_step = {count, 1'b0} - 6'd1;

    // -------------------------------------------------------------------------
    // Dual-edge output registers
    // -------------------------------------------------------------------------

    // Every output is the XOR of a rising-edge and a falling-edge flop that
    // each change at their own edge only, so an output moves just after one
    // clk edge and cannot glitch.
    controls_t rise_q;
    controls_t fall_q;
    controls_t state;

    assign state = rise_q ^ fall_q;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) rise_q <= RESET_STATE;
        else        rise_q <= advance(state, rise_step, cmp) ^ fall_q;

    always_ff @(negedge clk or negedge run_n)
        if (!run_n) fall_q <= '0;
        else        fall_q <= advance(state, fall_step, cmp) ^ rise_q;

    assign {cal, eq, strobe, ssrel, trim} = state;

    // -------------------------------------------------------------------------
    // READY
    // -------------------------------------------------------------------------

    // READY has a flop of its own, cleared by EN and BIAS_OK directly. While
    // VAON ramps, the other flops come up in any state and are cleared only
    // once the synchronisers' reset has passed through run_n, which took
    // 60 ns at VAON 0.56 V. BIAS_OK is low until the bias runs in every
    // supply order, so this clear holds even where EN is tied to VAON.
    // The AND with BIAS_OK holds the pin low below the supply at which the
    // flop resolves: a NAND's parallel pull-ups keep the inverter after it
    // low, where a flop's own output drifted to 0.12 V.
    logic ready_q;
    logic ready_clear_n;

    assign ready_clear_n = en & bias_ok;

    always_ff @(posedge clk or negedge ready_clear_n)
        if (!ready_clear_n)              ready_q <= 1'b0;
        else if (!run_n)                 ready_q <= 1'b0;
        else if (rise_step == READY_ON)  ready_q <= 1'b1;

    assign ready = ready_q & bias_ok;

endmodule
