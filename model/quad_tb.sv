`timescale 1ns/1ps

module quad_tb;
  parameter real STOP_NS = 410.0;

  `include "model_params.svh"

  localparam real PI = 3.14159265358979;
  localparam real DARK = 15.5e-9;
  localparam real PHI = 30.0;

  real i_rf, ipd, supply = VDD;
  real v0, v90, v180, v270;
  logic rfclk = 1'b0, test_en = 1'b0, amp0 = 1'b0, amp1 = 1'b0;
  integer file;

  // one model at each lo phase, all on the same photocurrent
  susfmtia_model #(.F_LO(100e6), .QUAD(1), .THETA(0.0)) dut0 (.ipd(ipd), .vdd(supply), .rfclk(rfclk),
    .test_en(test_en), .amp0(amp0), .amp1(amp1), .vif(v0));
  susfmtia_model #(.F_LO(100e6), .QUAD(1), .THETA(90.0)) dut90 (.ipd(ipd), .vdd(supply), .rfclk(rfclk),
    .test_en(test_en), .amp0(amp0), .amp1(amp1), .vif(v90));
  susfmtia_model #(.F_LO(100e6), .QUAD(1), .THETA(180.0)) dut180 (.ipd(ipd), .vdd(supply), .rfclk(rfclk),
    .test_en(test_en), .amp0(amp0), .amp1(amp1), .vif(v180));
  susfmtia_model #(.F_LO(100e6), .QUAD(1), .THETA(270.0)) dut270 (.ipd(ipd), .vdd(supply), .rfclk(rfclk),
    .test_en(test_en), .amp0(amp0), .amp1(amp1), .vif(v270));

  // 100 mhz tone lagging by PHI on its dc; the first step carries the dc alone, which the servo holds
  longint tick = 0;
  real now;

  always #0.001 begin
    tick = tick + 1;
    now = tick * 1e-12;
    ipd = DARK + i_rf + (tick > 1 ? i_rf * $cos(2.0 * PI * 100e6 * now - PHI * PI / 180.0) : 0.0);
    if (tick % 50 == 0) $fwrite(file, "%.6e %.9e %.6e %.9e %.6e %.9e %.6e %.9e\n", now, v0, now, v90, now, v180, now, v270);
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
