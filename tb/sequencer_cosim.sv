`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [2:0] pins_in,
    output logic [3:0] pins_out
);

    sequencer dut (
        .test_clk(pins_in[2]),
        .rst_n(pins_in[1]),
        .key_in(pins_in[0]),
        .test_en(pins_out[3]),
        .amp1(pins_out[2]),
        .amp0(pins_out[1]),
        .done(pins_out[0])
    );

endmodule
