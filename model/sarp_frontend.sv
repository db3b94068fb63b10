// Real-number model of the Sarp sampling front end at one corner, both sides with the same fit.
// Each side tracks its source through the bootstrapped switch, whose on-resistance follows the
// input and a gate drive that settles over the track phase, into the series Cs and top-plate path.
// When smp falls the top plate keeps its charge, and in hold it shows the attenuated sample plus
// the fitted charge injection, and drifts as the off reset switches leak into it. Phase edges
// come from the clock through fitted delays.

`timescale 1ps / 1fs

module sarp_frontend #(
  parameter real DT = 5.0e-12,
  parameter real RS = 25.0,
  parameter real VDD = 1.2,
  parameter real CS = 1.0e-12,
  parameter real CT = 70.0e-15,
  parameter real ATTENUATION = 0.93,
  parameter real ATTENUATION_LEVEL = 0.0,
  parameter real RTOP = 600.0,
  parameter real RSTRONG = 40.0,
  parameter real ETA = 0.9,
  parameter real VT = 25.85e-3,
  parameter real LIFT_SQUARE = 0.0,
  parameter real T_FIT_READ = 2.0e-9,
  parameter real T_GATE_0 = 0.5e-9, T_GATE_1 = 0.0,
  parameter real T_TRACK = 2.2e-9,
  parameter real T_SAMPLE = 0.12e-9,
  parameter real T_HOLD = 1.2e-9,
  parameter real T_RELEASE = 0.4e-9,
  parameter real T_STRONG = 4.3e-9,
  parameter real INJECTION_0 = 0.0, INJECTION_1 = 0.0, INJECTION_2 = 0.0, INJECTION_3 = 0.0, INJECTION_4 = 0.0,
  parameter real INJECTION_5 = 0.0, INJECTION_6 = 0.0, INJECTION_7 = 0.0, INJECTION_8 = 0.0,
  parameter real DRIFT_0 = 0.0, DRIFT_1 = 0.0, DRIFT_2 = 0.0,
  parameter real LIFT_0 = 0.0, LIFT_1 = 0.0, LIFT_2 = 0.0,
  parameter real VGS_FINAL_0 = 1.1, VGS_FINAL_1 = 0.0, VGS_FINAL_2 = 0.0, VGS_FINAL_3 = 0.0,
  parameter real TAU_0 = 1.0e-9, TAU_1 = 0.0, TAU_2 = 0.0,
  parameter real TAU_RAMP_0 = 1.0e-9, TAU_RAMP_1 = 0.0, TAU_RAMP_2 = 0.0,
  parameter real RON_0 = 40.0, RON_1 = 0.0, RON_2 = 0.0, RON_3 = 0.0, RON_4 = 0.0,
  parameter real GATE_LOW = -0.45,
  parameter real GATE_0 = 0.0, GATE_1 = 0.0, GATE_2 = 0.0, GATE_3 = 0.0, GATE_4 = 0.0, GATE_5 = 0.0,
  parameter real GATE_6 = 0.0, GATE_7 = 0.0, GATE_8 = 0.0, GATE_9 = 0.0, GATE_10 = 0.0, GATE_11 = 0.0
) (
  input  logic clk,
  input  real  inp,
  input  real  inn,
  input  real  dacp,
  input  real  dacn,
  output real  topp,
  output real  topn,
  output logic hold
);

  logic trk = 1'b0, smp = 1'b1, strong_on = 1'b1;
  initial hold = 1'b0;

  // phases from the clock edges
  always @(posedge clk) begin
    hold <= #(T_RELEASE * 1.0e12) 1'b0;
    trk <= #(T_TRACK * 1.0e12) 1'b1;
    smp <= #(T_TRACK * 1.0e12) 1'b1;
    strong_on <= 1'b1;
    strong_on <= #(T_STRONG * 1.0e12) 1'b0;
  end

  always @(negedge clk) begin
    smp <= #(T_SAMPLE * 1.0e12) 1'b0;
    trk <= #(T_SAMPLE * 1.0e12 + 1.0) 1'b0;
    hold <= #(T_HOLD * 1.0e12) 1'b1;
  end

  function automatic real vgs_final(input real v);
    return VGS_FINAL_0 + v * (VGS_FINAL_1 + v * (VGS_FINAL_2 + v * VGS_FINAL_3));
  endfunction

  function automatic real tau(input real v);
    return TAU_0 + v * (TAU_1 + v * TAU_2);
  endfunction

  function automatic real tau_ramp(input real v);
    return TAU_RAMP_0 + v * (TAU_RAMP_1 + v * TAU_RAMP_2);
  endfunction

  function automatic real ron(input real v);
    return RON_0 + v * (RON_1 + v * (RON_2 + v * (RON_3 + v * RON_4)));
  endfunction

  // Switch conductance: 1/ron along the final VGS, scaled by a fitted
  // exponential in the gate's shortfall d, with coefficients of d^1 to d^4,
  // each a quadratic in v. Below GATE_LOW the scale is held, which only
  // touches the first few hundred picoseconds of track.
  function automatic real conductance_of(input real v, input real vgs);
    real d, exponent;
    d = vgs - vgs_final(v);
    if (d < GATE_LOW) d = GATE_LOW;
    exponent = d * ((GATE_0 + v * (GATE_1 + v * GATE_2))
             + d * ((GATE_3 + v * (GATE_4 + v * GATE_5))
             + d * ((GATE_6 + v * (GATE_7 + v * GATE_8))
             + d * (GATE_9 + v * (GATE_10 + v * GATE_11)))));
    return $exp(exponent) / ron(v);
  endfunction

  // Chebyshev series over u from 0 to VDD, summed by Clenshaw's recurrence
  function automatic real injection(input real u);
    real x, b0, b1, b2;
    real c [0:8];
    c[0] = INJECTION_0; c[1] = INJECTION_1; c[2] = INJECTION_2; c[3] = INJECTION_3; c[4] = INJECTION_4;
    c[5] = INJECTION_5; c[6] = INJECTION_6; c[7] = INJECTION_7; c[8] = INJECTION_8;
    x = 2.0 * u / VDD - 1.0;
    b1 = 0.0;
    b2 = 0.0;
    for (int n = 8; n >= 1; n--) begin
      b0 = 2.0 * x * b1 - b2 + c[n];
      b2 = b1;
      b1 = b0;
    end
    return x * b1 - b2 + c[0];
  endfunction

  function automatic real attenuation(input real u);
    return ATTENUATION + ATTENUATION_LEVEL * u;
  endfunction

  // Charge that the weak switch lets through as it opens, from the top
  // plate's lift above VDD at sampling, which carries the loop's current
  function automatic real opening(input real u, input real lift);
    real x;
    x = 2.0 * u / VDD - 1.0;
    return lift * (LIFT_0 + x * (LIFT_1 + x * LIFT_2)) + LIFT_SQUARE * lift * lift;
  endfunction

  // Top-plate slope in hold: subthreshold leak of the off reset PMOS from
  // VDD, which dies as the top plate comes up to VDD
  function automatic real drift(input real top);
    real x;
    x = VDD - top;
    return (DRIFT_0 + x * (DRIFT_1 + x * DRIFT_2)) * (1.0 - $exp(-x / VT));
  endfunction

  // one state a side: 0 is p, 1 is n
  real source [0:1], dac [0:1];
  real bottom [0:1], plate [0:1], cbb [0:1], last [0:1], kept [0:1], held [0:1];
  real started;
  logic tracking = 1'b0;

  always @(*) begin
    source[0] = inp;
    source[1] = inn;
    dac[0] = dacp;
    dac[1] = dacn;
  end

  // track start: bottom plates at the CDAC level, top plates reset, CB's bottom at VSS
  always @(posedge trk) begin
    for (int side = 0; side < 2; side++) begin
      bottom[side] = dac[side];
      plate[side] = VDD;
      cbb[side] = 0.0;
      last[side] = dac[side];
    end
    started = $realtime * 1.0e-12;
    tracking = 1'b1;
    while (tracking) begin
      #(DT * 1.0e12);
      if (tracking) for (int side = 0; side < 2; side++) step(side);
    end
  end

  // sampling instant: each top plate keeps Cs (bottom - top) + Ct top
  always @(negedge smp) begin
    tracking = 1'b0;
    for (int side = 0; side < 2; side++) begin
      kept[side] = bottom[side] - (plate[side] - VDD);
      held[side] = VDD - attenuation(kept[side]) * kept[side] + injection(kept[side])
                 + opening(kept[side], plate[side] - VDD);
    end
  end

  // Hold: held is the value at the fit's read, T_FIT_READ into hold, so it
  // is first carried back to the edge along the drift
  always @(posedge hold) begin
    for (int side = 0; side < 2; side++)
      held[side] = held[side] - T_FIT_READ * drift(held[side] + attenuation(kept[side]) * dac[side]);
    while (hold) begin
      #(DT * 1.0e12);
      if (hold) for (int side = 0; side < 2; side++)
        held[side] = held[side] + DT * drift(held[side] + attenuation(kept[side]) * dac[side]);
    end
  end

  always @(*) begin
    topp = hold ? held[0] + attenuation(kept[0]) * dacp : plate[0];
    topn = hold ? held[1] + attenuation(kept[1]) * dacn : plate[1];
  end

  // Backward-Euler step of one side's track loop: source, RS and the switch
  // into Cs, then Ct and the reset path from the top plate to VDD, RSTRONG
  // until the strong switch opens and RTOP after
  task automatic step(input int side);
    real v, vgs, conductance, a, b, gt, m, across;
    v = bottom[side];

    // CB's bottom plate follows with tau, and a share of each step comes
    // straight through capacitance, so a ramp lags by tau_ramp only
    if ($realtime * 1.0e-12 - started > T_GATE_0 + T_GATE_1 * v)
      cbb[side] = cbb[side] + (v - cbb[side]) * (1.0 - $exp(-DT / tau(v)))
                + (1.0 - tau_ramp(v) / tau(v)) * (v - last[side]);
    last[side] = v;
    vgs = vgs_final(v) - ETA * (v - cbb[side]);
    conductance = 1.0 / (RS + 1.0 / conductance_of(v, vgs));

    a = CS / DT;
    b = CT / DT;
    gt = strong_on ? 1.0 / RSTRONG : 1.0 / RTOP;
    across = v - plate[side];
    m = a * conductance / (conductance + a);
    plate[side] = (m * (source[side] - across) + b * plate[side] + gt * VDD) / (m + b + gt);
    across = (conductance * (source[side] - plate[side]) + a * across) / (conductance + a);
    bottom[side] = plate[side] + across;
  endtask

endmodule
