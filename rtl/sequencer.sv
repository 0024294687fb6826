`timescale 1ns / 1ps

module sequencer (
    input  logic test_clk,
    input  logic rst_n,
    input  logic key_in,
    output logic test_en,
    output logic amp1,
    output logic amp0,
    output logic done
);

    localparam logic [15:0] KEY = 16'hC5A3;
    localparam int STEP_CYCLES = 50;

    typedef enum logic [1:0] {KEYING, TESTING, FINISHED, LOCKED} state_t;

    state_t state;
    logic [3:0] bit_count;
    logic [5:0] cycle_count;

    // every output is a register of its own, so the analog pins never see a decoder glitch
    always_ff @(posedge test_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= KEYING;
            bit_count <= '0;
            cycle_count <= '0;
            test_en <= 1'b0;
            amp1 <= 1'b0;
            amp0 <= 1'b0;
            done <= 1'b0;
        end else begin
            case (state)
                KEYING:
                    if (key_in != KEY[4'd15 - bit_count]) begin
                        state <= LOCKED;
                    end else if (bit_count == 4'd15) begin
                        state <= TESTING;
                        test_en <= 1'b1;
                        {amp1, amp0} <= 2'b01;
                        cycle_count <= '0;
                    end else begin
                        bit_count <= bit_count + 4'd1;
                    end

                TESTING:
                    if (cycle_count == 6'(STEP_CYCLES - 1)) begin
                        cycle_count <= '0;
                        if ({amp1, amp0} == 2'b11) begin
                            state <= FINISHED;
                            test_en <= 1'b0;
                            {amp1, amp0} <= 2'b00;
                            done <= 1'b1;
                        end else begin
                            {amp1, amp0} <= {amp1, amp0} + 2'b01;
                        end
                    end else begin
                        cycle_count <= cycle_count + 6'd1;
                    end

                default: ;
            endcase
        end
    end

endmodule
