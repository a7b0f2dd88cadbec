// Start-up offset trim for the RUBEC column, a 6-bit SAR over the DAC code, and
// the integrator's reset and hold switches. A rising start while idle runs six
// steps of five clock cycles, MSB first: reset the integrator with the trial bit
// set, integrate for two cycles, strobe the comparator, then keep the bit if cmp
// is high. Outside a trim win high integrates, and with win low clr chooses
// between a reset and a hold that keeps VOUT for the ADC. That decode is gates
// alone, because a 100 ns window is shorter than a clock period.

`timescale 1ns / 1ps

module rubec_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       win,
    input  logic       clr,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       int_rst,
    output logic       int_hold,
    output logic       cmp_clk,
    output logic       busy,
    output logic       done
);

    localparam logic [5:0] CODE_ZERO = 6'b100000;

    logic [2:0] start_sync;
    logic       start_rise;
    logic [2:0] cycle;
    logic [2:0] bit_index;
    logic       integrating;

    // start synchroniser and edge detect
    // A trim begins on the third rising clock edge after start rises. The two later stages
    // are held high while busy, so that a start rising in a trim's last two cycles is
    // ignored rather than seen as a new rise once the trim ends.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) start_sync <= '0;
        else        start_sync <= {start_sync[1] | busy, start_sync[0] | busy, start};
    end

    assign start_rise = start_sync[1] && !start_sync[2];

    // step sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code        <= CODE_ZERO;
            cycle       <= '0;
            bit_index   <= 3'd5;
            integrating <= 1'b0;
            cmp_clk     <= 1'b0;
            busy        <= 1'b0;
            done        <= 1'b0;
        end else if (!busy) begin
            // A repeated trim clears done until it finishes again.
            if (start_rise) begin
                code      <= CODE_ZERO;
                cycle     <= '0;
                bit_index <= 3'd5;
                busy      <= 1'b1;
                done      <= 1'b0;
            end
        end else begin
            case (cycle)
                // trial bit set, integrator in reset
                3'd0: begin
                    integrating <= 1'b1;
                    cycle       <= 3'd1;
                end

                // integrate
                3'd1: cycle <= 3'd2;
                3'd2: begin
                    cmp_clk <= 1'b1;
                    cycle   <= 3'd3;
                end

                // strobe, cmp sampled at the end
                3'd3: begin
                    code[bit_index] <= cmp;
                    cmp_clk         <= 1'b0;
                    integrating     <= 1'b0;
                    cycle           <= 3'd4;
                end

                // bit decided, integrator in reset
                default: begin
                    cycle <= '0;
                    if (bit_index == 3'd0) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end else begin
                        bit_index             <= bit_index - 3'd1;
                        code[bit_index - 3'd1] <= 1'b1;
                    end
                end
            endcase
        end
    end

    // integrator switches
    // Reset overrides every other input. int_hold stays low through a trim, so
    // each step only resets and integrates.
    assign int_rst  = !rst_n || (busy ? !integrating : !win && clr);
    assign int_hold = rst_n && !busy && !win && !clr;

endmodule
