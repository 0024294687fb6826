`timescale 1ns / 1ps

module sequencer_reset_tb;

    logic test_clk = 1'b0;
    logic rst_n;
    logic key_in = 1'b0;
    wire test_en;
    wire amp1;
    wire amp0;
    wire done;
    wire [3:0] outputs;
    int unknown;

    sequencer dut (
        .test_clk(test_clk),
        .rst_n(rst_n),
        .key_in(key_in),
        .test_en(test_en),
        .amp1(amp1),
        .amp0(amp0),
        .done(done)
    );

    assign outputs = {test_en, amp1, amp0, done};

    // an initial assignment, not a declaration's value, so that time 0 sees a falling edge
    initial rst_n = 1'b0;

    // the test clock never runs
    initial begin
        #100;
        unknown = 0;
        for (int index = 0; index < 4; index++)
            if (outputs[index] !== 1'b0) begin
                unknown++;
                $display("output %0d is %b with reset held and no clock", index, outputs[index]);
            end
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
