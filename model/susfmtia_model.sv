`timescale 1ns/1ps

module susfmtia_model #(
  parameter real F_LO = 90e6,
  parameter integer LO_HOLD = 0,
  parameter integer QUAD = 0,
  parameter real THETA = 0.0,
  parameter integer NOISE = 0,
  parameter integer SEED = 1
) (
  input  real  ipd,
  input  real  vdd,
  input  logic rfclk,
  input  logic test_en,
  input  logic amp0,
  input  logic amp1,
  output real  vif
);

  `include "model_params.svh"

  localparam real PI = 3.14159265358979;
  localparam real DT = 1e-12;

  // bench photodiode: 2 pF behind 50 ohm on each input
  localparam real C_PD = 2e-12;
  localparam real R_PD = 50.0;

  // injector unit, an eighth of the 10 uA reference current, times the code
  localparam real I_UNIT = 1.25e-6;

  // half-circuit states: photodiode node, input, t node, amplifier, buffer, servo
  real v_pd = 0.0, v_in = 0.0, v_t = 0.0;
  real x1 = 0.0, x2 = 0.0, x3 = 0.0, x4 = 0.0, x5 = 0.0, y = 0.0;
  real v_half = 0.0, v_half_last = 0.0, v_out = 0.0;
  real w = 0.0, dw = 0.0, ddw;
  real u = 0.0;
  real take = 0.0;
  real time_s = 0.0;
  bit  preset = 1'b1;
  integer state = SEED;

  // per-step terms
  real ripple, g;
  real i_inj, i_noise, i_diff;
  real dv_pd, dv_in, dv_t, dx5, du;

  // quadrature gate drive: a trapezoid between the held extremes, ramps of T_EDGE, lagging by THETA
  function automatic real square(input real t_s);
    real x, wave;
    x = F_LO * t_s - THETA / 360.0;
    x = x - $floor(x + 0.5);
    wave = (1.0 - 4.0 * (x < 0.0 ? -x : x)) / (2.0 * T_EDGE * F_LO);
    return wave > 1.0 ? 1.0 : (wave < -1.0 ? -1.0 : wave);
  endfunction

  // triode shunt g(t) = G0 + BETA VA cos(w_lo t), so R_F(t) = R1 + R2 + R1 R2 g(t)
  function automatic real shunt(input real t_s, input real dvdd);
    real lo;
    if (LO_HOLD < 0) lo = G_TROUGH;
    else if (LO_HOLD > 0) lo = G_CREST;
    else if (QUAD) lo = 0.5 * (G_CREST + G_TROUGH) + 0.5 * (G_CREST - G_TROUGH) * square(t_s);
    else lo = G0 + BETA * VA * $cos(2.0 * PI * F_LO * t_s);
    return lo + BETA * K_GATE * dvdd;
  endfunction

  // normal deviate from a fixed-seed 31-bit generator, the same in every simulator
  function automatic real uniform();
    state = (state * 1103515245 + 12345) & 32'h7fffffff;
    return (state + 1.0) / 2147483649.0;
  endfunction

  function automatic real gaussian();
    real first, second;
    first = uniform();
    second = uniform();
    return $sqrt(-2.0 * $ln(first)) * $cos(2.0 * PI * second);
  endfunction

  function automatic real limit(input real x, input real level);
    real e;
    if (x / level > 20.0) return level;
    if (x / level < -20.0) return -level;
    e = $exp(2.0 * x / level);
    return level * (e - 1.0) / (e + 1.0);
  endfunction

  always #0.001 begin
    ripple = vdd - VDD;
    g = shunt(time_s, ripple);

    // injector, chopped by the rf clock, on inp only
    i_inj = test_en ? I_UNIT * (2.0 * amp1 + amp0) * (rfclk ? 1.0 : 0.0) : 0.0;
    i_noise = NOISE ? I_NOISE * $sqrt(1.0 / (2.0 * DT)) * gaussian() : 0.0;
    i_diff = ipd + i_inj + i_noise;

    // servo starts settled on the first input, as after its own start-up: it takes the dc
    // less the current that holds the outputs at its own offset
    if (preset) begin
      take = ipd - V_OS / (R1 + R2 + R1 * R2 * G0);
      if (take > 0.999 * I_RANGE) take = 0.999 * I_RANGE;
      if (take < -0.999 * I_RANGE) take = -0.999 * I_RANGE;
      u = I_RANGE / G_STEER * 0.5 * $ln((I_RANGE + take) / (I_RANGE - take));
      preset = 1'b0;
    end
    take = limit(G_STEER * u, I_RANGE) * (1.0 + K_SERVO * ripple);

    // photodiode node and input node of the half circuit
    dv_pd = (i_diff / 2.0 - (v_pd - v_in) / R_PD) / C_PD;
    dv_in = ((v_pd - v_in) / R_PD - (v_in - v_t) / R2 - take / 2.0 - G_SINK * v_in) / C_IN;

    // t node: r2 from the input, r1 with c1 from the output, the triode shunt to tmid
    dv_t = ((v_in - v_t) / R2 + (v_half - v_t) / R1 - g * v_t
            + C1 * (v_half - v_half_last) / DT) / (C_T + C1);

    // core: A0 (1 + A1 s + A2 s^2) / (1 + B1 s + B2 s^2 + B3 s^3 + B4 s^4 + B5 s^5), output limit VL
    dx5 = (2.0 * v_in - x1 - B1 * x2 - B2 * x3 - B3 * x4 - B4 * x5) / B5;
    y = A0 * (x1 + A1 * x2 + A2 * x3);

    // servo integrates the differential output, held in test mode and in quadrature mode
    du = (test_en || QUAD) ? 0.0 : GM_INT * (v_out - V_OS) / C_INT;

    v_pd = v_pd + DT * dv_pd;
    v_in = v_in + DT * dv_in;
    v_t = v_t + DT * dv_t;
    x1 = x1 + DT * x2;
    x2 = x2 + DT * x3;
    x3 = x3 + DT * x4;
    x4 = x4 + DT * x5;
    x5 = x5 + DT * dx5;
    u = u + DT * du;

    v_half_last = v_half;
    v_out = limit(y, VL);
    v_half = -v_out / 2.0;

    // if buffer: second-order low-pass G / (1 + s / (Q w0) + s^2 / w0^2), then the followers' limit
    ddw = (2.0 * PI * FBUF) ** 2 * (GBUF * v_out - w) - 2.0 * PI * FBUF / QBUF * dw;
    w = w + DT * dw;
    dw = dw + DT * ddw;
    vif = limit(w, VLBUF);

    time_s = time_s + DT;
  end

endmodule
