// Pocwake power-up sequencer

// ngspice's d_cosim runs this file in Icarus, which needs a timescale
`timescale 1ns / 1ps

module pocwake_seq #(
    parameter int BIAS_CYCLES = 4,
    parameter int RF_CYCLES = 4,
    parameter int SETTLE_CYCLES = 3
) (
    input  logic clk,
    input  logic rst_b,
    input  logic en,
    output logic bias_en,
    output logic rf_en,
    output logic cc_short,
    output logic flag_en
);

    typedef enum logic [2:0] {
        OFF,
        BIAS,
        RF,
        SETTLE,
        RUN
    } state_t;

    localparam int LONGEST = (BIAS_CYCLES > RF_CYCLES)
        ? ((BIAS_CYCLES > SETTLE_CYCLES) ? BIAS_CYCLES : SETTLE_CYCLES)
        : ((RF_CYCLES > SETTLE_CYCLES) ? RF_CYCLES : SETTLE_CYCLES);
    localparam int COUNT_BITS = (LONGEST > 1) ? $clog2(LONGEST) : 1;

    logic clear_b;
    logic en_meta, en_sync;
    state_t state, state_next;
    logic [COUNT_BITS-1:0] count, count_next;

    // Clear everything while rst_b or en is low. No clock is needed, so the
    // chain powers down and the flag blanks even when clk has stopped. The
    // clear is released asynchronously too, which is safe because every
    // register but en_meta holds its value in OFF until en_sync rises.
    assign clear_b = rst_b & en;

    // Synchronise the rising edge of en
    always_ff @(posedge clk or negedge clear_b) begin
        if (!clear_b) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= en;
            en_sync <= en_meta;
        end
    end

    // Next state and dwell count
    always_comb begin
        state_next = state;
        count_next = count + 1'b1;
        case (state)
            OFF: begin
                count_next = '0;
                if (en_sync) state_next = BIAS;
            end
            BIAS:
                if (count == COUNT_BITS'(BIAS_CYCLES - 1)) begin
                    state_next = RF;
                    count_next = '0;
                end
            RF:
                if (count == COUNT_BITS'(RF_CYCLES - 1)) begin
                    state_next = SETTLE;
                    count_next = '0;
                end
            SETTLE:
                if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
                    state_next = RUN;
                    count_next = '0;
                end
            RUN:
                count_next = '0;
            default: begin
                state_next = OFF;
                count_next = '0;
            end
        endcase
    end

    // Register state and outputs together
    always_ff @(posedge clk or negedge clear_b) begin
        if (!clear_b) begin
            state <= OFF;
            count <= '0;
            bias_en <= 1'b0;
            rf_en <= 1'b0;
            cc_short <= 1'b1;
            flag_en <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            bias_en <= state_next != OFF;
            rf_en <= state_next == RF || state_next == SETTLE || state_next == RUN;
            cc_short <= state_next == OFF || state_next == BIAS || state_next == RF;
            flag_en <= state_next == RUN;
        end
    end

endmodule
