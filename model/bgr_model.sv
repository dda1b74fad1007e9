// Real-number model of the bgr curvature-corrected bandgap reference and its test modes.
`timescale 1ns / 1ps

module bgr_model
  import bgr_params::*;
(
  input  real        vdda,         // V
  input  real        temp_c,       // C
  input  logic       tm,
  input  logic [1:0] sel,
  input  logic       m6off,
  input  logic       chop,
  input  logic signed [4:0] trim,  // knee code, R4 units
  input  logic signed [5:0] slope, // PTAT-gain code, taps of R2
  output real        vref,         // V
  output real        test,         // V, 0 while not driven
  output logic       test_driven   // 0: test pin high impedance
);

  localparam real BOLTZMANN_OVER_Q = 1.380649e-23 / 1.602176634e-19;
  localparam real KELVIN = 273.15;
  localparam real T0_C = 27.0;
  localparam real I0_A = 2.0e-6;

  // INTERNAL NODES
  real r1, r2, r3, r4;
  real code, tap;
  real offset;
  real i_core, i_out, i6;
  real vbe, vptat;

  function automatic real resistor(input real ohm, input real tc1, input real tc2, input real t_c);
    real delta;
    delta = t_c - T0_C;
    return ohm * (1.0 + tc1 * delta + tc2 * delta * delta);
  endfunction

  function automatic real cubic(input real c0, input real c1, input real c2, input real c3,
                                input real t_c);
    real delta;
    delta = t_c - T0_C;
    return c0 + delta * (c1 + delta * (c2 + delta * c3));
  endfunction

  // VBE of one pnp unit at emitter current i
  function automatic real vbe_unit(input real t_c, input real i);
    real ratio, vt, x;
    ratio = (t_c + KELVIN) / (T0_C + KELVIN);
    vt = BOLTZMANN_OVER_Q * (t_c + KELVIN);
    x = $ln(i / I0_A);
    return VG0 * (1.0 - ratio) + VBE0 * ratio - (ETA - 1.0) * vt * $ln(ratio)
           + N_IDEAL * vt * x + VBE_CURVATURE * vt * x * x;
  endfunction

  // VBE(I) - VBE(I/8): VT ln 8 times a slope that moves with temperature and current
  function automatic real delta_vbe(input real t_c, input real i);
    real shift, scaled;
    shift = (t_c + KELVIN) / (T0_C + KELVIN) - 1.0;
    scaled = i / I0_A;
    return BOLTZMANN_OVER_Q * (t_c + KELVIN) * $ln(8.0)
           * (DELTA_N0 + DELTA_N1 * shift + DELTA_N2 * scaled + DELTA_N3 * scaled * shift
              + DELTA_N4 * shift * shift + (DELTA_N5 + DELTA_N6 * shift) * $ln(scaled));
  endfunction

  // I R1 = VBE(I) - VBE(I/8) - offset, by fixed point from VT ln 8 / R1
  function automatic real core_current(input real t_c, input real r, input real vos);
    real i;
    i = BOLTZMANN_OVER_Q * (t_c + KELVIN) * $ln(8.0) / r;
    repeat (12) i = (delta_vbe(t_c, i) - vos) / r;
    return i;
  endfunction

  // M6 drain current: square law above its threshold, exponential below
  function automatic real m6_current(input real t_c, input real vsg);
    real ratio, vth, slope, knee;
    ratio = (t_c + KELVIN) / (T0_C + KELVIN);
    vth = M6_VTH - M6_KVT * (t_c - T0_C);
    slope = 2.0 * M6_N * BOLTZMANN_OVER_Q * (t_c + KELVIN);
    knee = $ln(1.0 + $exp((vsg - vth) / slope));
    return M6_ISPEC * $pow(ratio, M6_EXPONENT) * knee * knee;
  endfunction

  // RESISTORS
  assign r1 = resistor(R1_OHM, R1_TC1, R1_TC2, temp_c);
  assign r3 = resistor(R3_OHM, R3_TC1, R3_TC2, temp_c);

  // R2_OHM is the string from vref to vptat at the middle tap, and each slope code step moves the tap by one element.
  assign tap = slope;
  assign r2 = resistor(R2_OHM, R2_TC1, R2_TC2, temp_c) + tap * resistor(R2_STEP_OHM, R2_STEP_TC1, R2_STEP_TC2, temp_c);

  // R4_OHM is the chain at code 0 with its four switches on, and each code step adds or removes one unit.
  assign code = trim;
  assign r4 = resistor(R4_OHM, R4_TC1, R4_TC2, temp_c)
              + code * resistor(R4_UNIT_OHM, R4_UNIT_TC1, R4_UNIT_TC2, temp_c);

  // AMPLIFIER OFFSET
  // Input-referred, as v(Q1 emitter) - v(top of R1) at balance, in each chopper phase.
  assign offset = (chop ? cubic(VOS1_0, VOS1_1, VOS1_2, VOS1_3, temp_c)
                        : cubic(VOS0_0, VOS0_1, VOS0_2, VOS0_3, temp_c))
                  + VOS_LINE * (vdda - VDD_BLOCKS);

  // PTAT CORE
  assign i_core = core_current(temp_c, r1, offset);

  // OUTPUT BRANCH
  // M3 sees VREF on its drain and M1 sees VBE, so their currents differ by kappa.
  assign i_out = i_core * cubic(KAPPA_0, KAPPA_1, KAPPA_2, KAPPA_3, temp_c)
                 * (1.0 + KAPPA_LINE * (vdda - VDD_BLOCKS));

  // CURVATURE CORRECTION
  // M6 sees I R4 across its gate and source; m6off opens its source.
  assign i6 = m6off ? 0.0 : m6_current(temp_c, i_out * r4);

  // OUTPUT STRING
  assign vbe = vbe_unit(temp_c, i_out + i6);
  assign vptat = vbe + (i_out + i6) * r3;
  assign vref = vbe + i_out * (r2 + r3) + i6 * r3;

  // TEST PIN
  assign test_driven = tm;
  assign test = !tm            ? 0.0
              : sel == 2'b01   ? vbe
              : sel == 2'b10   ? vptat
              :                  vref;

endmodule
