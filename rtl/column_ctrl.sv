// Start-up trim search and row sequencer for one pixel column.
`timescale 1ns/1ps

module column_ctrl #(
    parameter int ROWS = 64
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,      // 1 when the trial code is too high
    output logic [5:0] trim,      // two's complement
    output logic       cal,
    output logic       rstmode,
    output logic       row_sel,
    output logic       row_rst,
    output logic       row_all,
    output logic [5:0] row_addr,
    output logic       sample,
    output logic       done,
    output logic       out_of_range,  // the search ended on an end code
    output logic       bias_bypass    // shorts the bias filters until the first clock after reset
);

    typedef enum logic [1:0] {IDLE, CAL, PASS, FRAME} phase_t;

    localparam int CAL_LAST   = 16;  // the reset pass starts at clock 17
    localparam int PASS_LAST  = 2;
    localparam int FRAME_LAST = 4;

    phase_t     phase, phase_next;
    logic [4:0] step, step_next;
    logic [5:0] row, row_next;
    logic [5:0] sar;                 // offset binary

    // NEXT STATE
    always_comb begin
        phase_next = phase;
        step_next  = step + 5'd1;
        row_next   = row;
        case (phase)
            IDLE: begin
                phase_next = CAL;
                step_next  = '0;
            end
            CAL: if (step == CAL_LAST) begin
                phase_next = PASS;
                step_next  = '0;
                row_next   = '0;
            end
            PASS: if (step == PASS_LAST) begin
                step_next = '0;
                if (row == ROWS - 1) begin
                    phase_next = FRAME;
                    row_next   = '0;
                end else begin
                    row_next = row + 6'd1;
                end
            end
            FRAME: if (step == FRAME_LAST) begin
                step_next = '0;
                row_next  = (row == ROWS - 1) ? '0 : row + 6'd1;
            end
        endcase
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase <= IDLE;
            step  <= '0;
            row   <= '0;
        end else begin
            phase <= phase_next;
            step  <= step_next;
            row   <= row_next;
        end

    // HALF-CLOCK PATTERNS
    // Each function gives {high half, low half} of one clock.
    function automatic logic [1:0] reset_pattern(phase_t p, logic [4:0] s);
        case (p)
            CAL:     return (s <= 2) ? 2'b11 : (s == 3) ? 2'b10 : 2'b00;
            PASS:    return (s == 0) ? 2'b11 : (s == 1) ? 2'b10 : 2'b00;
            FRAME:   return (s == 1) ? 2'b01 : (s == 2) ? 2'b11 : (s == 3) ? 2'b10 : 2'b00;
            default: return 2'b00;
        endcase
    endfunction

    function automatic logic [1:0] mode_pattern(phase_t p, logic [4:0] s);
        case (p)
            CAL:     return (s <= 3) ? 2'b11 : 2'b00;
            PASS:    return (s <= 1) ? 2'b11 : 2'b00;
            FRAME:   return (s == 1) ? 2'b01 : (s == 2 || s == 3) ? 2'b11 : 2'b00;
            default: return 2'b00;
        endcase
    endfunction

    // A line that changes on both edges is the OR of a rising-edge flop, which covers
    // whole clocks, and a falling-edge flop, which covers a low half and the next high
    // half. Every pulse lasts at least 1.5 clocks, so the two overlap at each hand-over
    // and the OR never glitches.
    logic [1:0] reset_now, reset_next, mode_now, mode_next;
    logic       reset_pos, reset_neg, mode_pos, mode_neg;

    assign reset_now  = reset_pattern(phase, step);
    assign reset_next = reset_pattern(phase_next, step_next);
    assign mode_now   = mode_pattern(phase, step);
    assign mode_next  = mode_pattern(phase_next, step_next);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reset_pos <= 1'b0;
            mode_pos  <= 1'b0;
        end else begin
            reset_pos <= reset_next[1] & reset_next[0];
            mode_pos  <= mode_next[1] & mode_next[0];
        end

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) begin
            reset_neg <= 1'b0;
            mode_neg  <= 1'b0;
        end else begin
            reset_neg <= reset_now[0] & reset_next[1];
            mode_neg  <= mode_now[0] & mode_next[1];
        end

    assign row_rst = reset_pos | reset_neg;
    assign rstmode = mode_pos | mode_neg;

    // WHOLE-CLOCK OUTPUTS
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            cal      <= 1'b0;
            done     <= 1'b0;
            row_sel  <= 1'b0;
            row_all  <= 1'b0;
            row_addr <= '0;
            sample   <= 1'b0;
        end else begin
            cal      <= phase_next == CAL;
            done     <= phase_next == PASS || phase_next == FRAME;
            row_sel  <= phase_next != IDLE;
            row_all  <= phase_next == CAL && step_next <= 1;
            row_addr <= row_next;
            sample   <= phase_next == FRAME && step_next == 1;
        end

    // BIAS FILTER BYPASS
    // Set by the reset itself, so the filters charge while the logic is held and open on the
    // first clock edge after release.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            bias_bypass <= 1'b1;
        else
            bias_bypass <= 1'b0;

    // RANGE FLAG
    // Taken on the last decision, with done. The search never tries a code past either end, so an
    // offset that needs exactly -32 or +31 raises the flag as well.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            out_of_range <= 1'b0;
        else if (phase == CAL && step == CAL_LAST)
            out_of_range <= comp ? sar[5:1] == 5'b00000 : sar[5:1] == 5'b11111;

    // TRIM SEARCH
    // Bit b is tried from clock 15 - 2b. Its decision is latched at the falling edge of the
    // following clock and taken here on the edge after, which also tries the next bit.
    logic       deciding;
    logic [2:0] bit_index;

    assign deciding  = phase == CAL && step >= 6 && step[0] == 1'b0;
    assign bit_index = 3'(5 - (step - 5'd6) / 2);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sar <= 6'b100000;
        end else if (deciding) begin
            if (comp)
                sar[bit_index] <= 1'b0;
            if (bit_index != 0)
                sar[bit_index - 3'd1] <= 1'b1;
        end

    assign trim = {~sar[5], sar[4:0]};

endmodule
