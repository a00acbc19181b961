// ----------------------------------------------------------------------------
// orcette_search.sv   successive-approximation search of the trim code
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module orcette_search #(
    parameter int WAKE_CYCLES   = 8,
    parameter int SETTLE_CYCLES = 32,
    parameter int CHOP_CYCLES   = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       mode,
    input  logic       q,
    input  logic [4:0] pins,
    output logic [4:0] code,
    output logic       done,
    output logic       en,
    output logic       az,
    output logic       swap,
    output logic       latch
);

    localparam int          PHASE_MAX  = SETTLE_CYCLES > CHOP_CYCLES ? SETTLE_CYCLES : CHOP_CYCLES;
    localparam int          COUNT_BITS = $clog2(WAKE_CYCLES > PHASE_MAX ? WAKE_CYCLES : PHASE_MAX);
    localparam int          WIDTH      = COUNT_BITS > 0 ? COUNT_BITS : 1;
    localparam logic [4:0]  MIDSCALE   = 5'b10000;

    typedef enum logic [2:0] {IDLE, WAKE, SETTLE, HOLD, CHOP, DECIDE} phase_t;

    // Reset release
    // The reset is asserted at once and released on a clock edge, so that
    // no register leaves reset in a different cycle from the others.
    logic reset_meta, reset_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
        else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

    // Input synchronisers
    // mode leaves reset as 1, so that code holds midscale from reset until
    // the pins are seen to be chosen, with no glitch to the pins on the way.
    logic start_meta, start_sync, start_last, mode_meta, mode_sync;
    logic restart;

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            {start_last, start_sync, start_meta} <= 3'b000;
            {mode_sync, mode_meta}               <= 2'b11;
        end else begin
            {start_last, start_sync, start_meta} <= {start_sync, start_meta, start};
            {mode_sync, mode_meta}               <= {mode_meta, mode};
        end

    assign restart = start_sync && !start_last;

    // Search state
    phase_t           phase, phase_next;
    logic [WIDTH-1:0] count, count_next;
    logic [2:0]       bit_index, bit_next;
    logic [4:0]       trial, trial_next;
    logic [4:0]       result, result_next;
    logic             searched, searched_next;

    always_comb begin
        phase_next    = phase;
        count_next    = count;
        bit_next      = bit_index;
        trial_next    = trial;
        result_next   = result;
        searched_next = searched;

        if (!mode_sync) begin
            phase_next = IDLE;
        end else if (restart) begin
            bit_next   = 3'd4;
            trial_next = MIDSCALE;
            if (WAKE_CYCLES > 0) begin
                phase_next = WAKE;
                count_next = WIDTH'(WAKE_CYCLES - 1);
            end else begin
                phase_next = SETTLE;
                count_next = WIDTH'(SETTLE_CYCLES - 1);
            end
        end else begin
            case (phase)
                // The detector outputs and the comparator's bias come up
                // from standby here, before the first bit's own settle.
                WAKE:
                    if (count == 0) begin
                        phase_next = SETTLE;
                        count_next = WIDTH'(SETTLE_CYCLES - 1);
                    end else begin
                        count_next = count - 1'b1;
                    end

                SETTLE:
                    if (count == 0) phase_next = HOLD;
                    else            count_next = count - 1'b1;

                HOLD: begin
                    phase_next = CHOP;
                    count_next = WIDTH'(CHOP_CYCLES - 1);
                end

                CHOP:
                    if (count == 0) phase_next = DECIDE;
                    else            count_next = count - 1'b1;

                // q is read here only, on the edge that ends the latch
                // cycle, by which time the comparator has settled.
                DECIDE: begin
                    if (q) trial_next[bit_index] = 1'b0;
                    if (bit_index == 0) begin
                        phase_next    = IDLE;
                        result_next   = trial_next;
                        searched_next = 1'b1;
                    end else begin
                        phase_next                = SETTLE;
                        count_next                = WIDTH'(SETTLE_CYCLES - 1);
                        bit_next                  = bit_index - 1'b1;
                        trial_next[bit_index - 1] = 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            phase     <= IDLE;
            count     <= '0;
            bit_index <= 3'd4;
            trial     <= MIDSCALE;
            result    <= MIDSCALE;
            searched  <= 1'b0;
        end else begin
            phase     <= phase_next;
            count     <= count_next;
            bit_index <= bit_next;
            trial     <= trial_next;
            result    <= result_next;
            searched  <= searched_next;
        end

    // Registered outputs
    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            code  <= MIDSCALE;
            done  <= 1'b0;
            en    <= 1'b0;
            az    <= 1'b0;
            swap  <= 1'b0;
            latch <= 1'b0;
        end else begin
            code  <= !mode_sync ? pins : phase_next == IDLE ? result_next : trial_next;
            done  <= !mode_sync || (phase_next == IDLE && searched_next);
            en    <= phase_next != IDLE;
            az    <= phase_next == WAKE || phase_next == SETTLE;
            swap  <= phase_next == CHOP || phase_next == DECIDE;
            latch <= phase_next == DECIDE;
        end

endmodule
