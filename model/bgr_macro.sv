// Pin-level behavioural view of the bgr macro: the test-access register driving the model.
`timescale 1ns / 1ps

module bgr_macro (
  input  real  vdda,          // V
  input  real  temp_c,        // C
  input  logic sclk,
  input  logic sdi,
  input  logic sen,
  input  logic rst_n,
  output real  vref,          // V
  output real  test,          // V, 0 while not driven
  output logic test_driven,   // 0: test pin high impedance
  output logic sdo
);

  // REGISTER
  logic tm, sel_vref, sel_vbe, sel_vptat, m6off, chop;
  logic [4:0] trim;
  logic [5:0] slope;

  bgr_tar register (
    .sclk(sclk), .sdi(sdi), .sen(sen), .rst_n(rst_n), .sdo(sdo),
    .tm(tm), .sel_vref(sel_vref), .sel_vbe(sel_vbe), .sel_vptat(sel_vptat),
    .m6off(m6off), .chop(chop), .trim(trim), .slope(slope)
  );

  // SELECT CODE
  // The model reads vref on codes 00 and 11, so sel_vref needs no line of its own.
  logic [1:0] sel;
  assign sel = {sel_vptat, sel_vbe};

  // ANALOG
  bgr_model analog (
    .vdda(vdda), .temp_c(temp_c), .tm(tm), .sel(sel), .m6off(m6off), .chop(chop), .trim(trim),
    .slope(slope), .vref(vref), .test(test), .test_driven(test_driven)
  );

endmodule
