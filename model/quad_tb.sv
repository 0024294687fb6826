`timescale 1ns/1ps

module quad_tb;
  parameter real THETA = 0.0;
  parameter real STOP_NS = 400.0;

  `include "model_params.svh"

  localparam real PI = 3.14159265358979;
  localparam real DARK = 15.5e-9;
  localparam real PHI = 30.0;

  real i_rf, ipd, supply = VDD, vif;
  logic rfclk = 1'b0, test_en = 1'b0, amp0 = 1'b0, amp1 = 1'b0;
  integer file;

  susfmtia_model #(.F_LO(100e6), .QUAD(1), .THETA(THETA)) dut (.ipd(ipd), .vdd(supply), .rfclk(rfclk), .test_en(test_en),
                                                            .amp0(amp0), .amp1(amp1), .vif(vif));

  // 100 mhz tone lagging by PHI on its dc; the first step carries the dc alone, which the servo holds
  longint tick = 0;
  real now;

  always #0.001 begin
    tick = tick + 1;
    now = tick * 1e-12;
    ipd = DARK + i_rf + (tick > 1 ? i_rf * $cos(2.0 * PI * 100e6 * now - PHI * PI / 180.0) : 0.0);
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
