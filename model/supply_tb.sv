`timescale 1ns/1ps

module supply_tb;
  parameter integer LO_HOLD = -1;
  parameter real STOP_NS = 1510.0;

  `include "model_params.svh"

  localparam real PI = 3.14159265358979;

  // gate drive held at one extreme
  real ipd, supply = VDD, vif;
  logic rfclk = 1'b0, test_en = 1'b0, amp0 = 1'b0, amp1 = 1'b0;
  integer file;

  susfmtia_model #(.LO_HOLD(LO_HOLD)) dut (.ipd(ipd), .vdd(supply), .rfclk(rfclk), .test_en(test_en),
                                           .amp0(amp0), .amp1(amp1), .vif(vif));

  // 10 mv of supply ripple at 1 mhz
  // time is counted in steps, because Verilator rounds $realtime inside an expression
  longint tick = 0;
  real now;

  always #0.001 begin
    tick = tick + 1;
    now = tick * 1e-12;
    supply = VDD + 0.01 * $sin(2.0 * PI * 1e6 * now);
    if (tick % 1000 == 0) $fwrite(file, "%.6e %.9e\n", now, vif);
  end

  initial begin
    if (!$value$plusargs("I_DC=%f", ipd)) ipd = 15.5e-9;
    file = $fopen("model_supply.txt", "w");
    #(STOP_NS);
    $fclose(file);
    $finish;
  end
endmodule
