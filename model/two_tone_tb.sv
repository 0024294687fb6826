`timescale 1ns/1ps

module two_tone_tb;
  parameter real STOP_NS = 2510.0;

  `include "model_params.svh"

  localparam real PI = 3.14159265358979;
  localparam real DARK = 15.5e-9;

  // lo at 91 mhz
  real i_tone, ipd, supply = VDD, vif;
  logic rfclk = 1'b0, test_en = 1'b0, amp0 = 1'b0, amp1 = 1'b0;
  integer file;

  susfmtia_model #(.F_LO(91e6)) dut (.ipd(ipd), .vdd(supply), .rfclk(rfclk), .test_en(test_en),
                                     .amp0(amp0), .amp1(amp1), .vif(vif));

  // tones at 100 and 99.5 mhz with their dc
  // time is counted in steps, because Verilator rounds $realtime inside an expression
  longint tick = 0;
  real now;

  always #0.001 begin
    tick = tick + 1;
    now = tick * 1e-12;
    ipd = DARK + 2.0 * i_tone + i_tone * $sin(2.0 * PI * 100e6 * now)
          + i_tone * $sin(2.0 * PI * 99.5e6 * now);
    if (tick % 100 == 0) $fwrite(file, "%.6e %.9e\n", now, vif);
  end

  initial begin
    if (!$value$plusargs("I_TONE=%f", i_tone)) i_tone = 1e-6;
    ipd = DARK + 2.0 * i_tone;
    file = $fopen("model_tones.txt", "w");
    #(STOP_NS);
    $fclose(file);
    $finish;
  end
endmodule
