`timescale 1ns/1ps

module conversion_tb;
  parameter real STOP_NS = 610.0;
  parameter integer NOISE = 0;

  `include "model_params.svh"

  localparam real PI = 3.14159265358979;
  localparam real DARK = 15.5e-9;

  real i_rf, ipd, supply = VDD, vif;
  logic rfclk = 1'b0, test_en = 1'b0, amp0 = 1'b0, amp1 = 1'b0;
  integer file;

  susfmtia_model #(.NOISE(NOISE)) dut (.ipd(ipd), .vdd(supply), .rfclk(rfclk), .test_en(test_en), .amp0(amp0), .amp1(amp1), .vif(vif));

  // 100 mhz tone with equal dc
  // time is counted in steps, because Verilator rounds $realtime inside an expression
  longint tick = 0;
  real now;

  always #0.001 begin
    tick = tick + 1;
    now = tick * 1e-12;
    ipd = DARK + i_rf + i_rf * $sin(2.0 * PI * 100e6 * now);
    if (tick % 50 == 0) $fwrite(file, "%.6e %.9e\n", now, vif);
  end

  initial begin
    if (!$value$plusargs("I_RF=%f", i_rf)) i_rf = 1.6e-6;
    ipd = DARK + i_rf;
    file = $fopen("model_if.txt", "w");
    #(STOP_NS);
    $fclose(file);
    $finish;
  end
endmodule
