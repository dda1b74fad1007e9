// Typical-corner parameters with 0.2 mV of amplifier offset, for the register bench.
`timescale 1ns / 1ps
package bgr_params;
  localparam real VDD_BLOCKS = 3.3;
  localparam real R1_OHM = 18470.0;
  localparam real R1_TC1 = 4.94e-4;
  localparam real R1_TC2 = 1.19e-6;
  localparam real R2_OHM = 86210.0;
  localparam real R2_TC1 = 4.94e-4;
  localparam real R2_TC2 = 1.19e-6;
  localparam real R3_OHM = 86210.0;
  localparam real R3_TC1 = 4.94e-4;
  localparam real R3_TC2 = 1.19e-6;
  localparam real R4_OHM = 340400.0;
  localparam real R4_TC1 = 8.92e-4;
  localparam real R4_TC2 = 8.44e-7;
  localparam real VG0 = 1.110;
  localparam real VBE0 = 0.6977;
  localparam real ETA = 6.61;
  localparam real N_IDEAL = 1.0155;
  localparam real VBE_CURVATURE = 3.78e-3;
  localparam real DELTA_N0 = 1.0098;
  localparam real DELTA_N1 = 4.18e-3;
  localparam real DELTA_N2 = 2.52e-3;
  localparam real DELTA_N3 = 7.5e-4;
  localparam real DELTA_N4 = 3.40e-3;
  localparam real DELTA_N5 = -1.16e-3;
  localparam real DELTA_N6 = 1.97e-3;
  localparam real M6_VTH = 0.9359;
  localparam real M6_KVT = 1.476e-3;
  localparam real M6_ISPEC = 4.07e-9;
  localparam real M6_EXPONENT = 0.827;
  localparam real M6_N = 1.807;
  localparam real KAPPA_0 = 0.99761;
  localparam real KAPPA_1 = -1.05e-7;
  localparam real KAPPA_2 = -1.17e-8;
  localparam real KAPPA_3 = -2.8e-11;
  // systematic 21 uV, and a mismatch offset that the chopper reverses
  localparam real VOS0_0 = 2.21e-4;
  localparam real VOS0_1 = 7.8e-8;
  localparam real VOS0_2 = 2.4e-10;
  localparam real VOS0_3 = 7.1e-13;
  localparam real VOS1_0 = -1.79e-4;
  localparam real VOS1_1 = 7.8e-8;
  localparam real VOS1_2 = 2.4e-10;
  localparam real VOS1_3 = 7.1e-13;
  localparam real VOS_LINE = -1.6e-6;
  localparam real KAPPA_LINE = 4.3e-4;
endpackage
