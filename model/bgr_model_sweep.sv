// Temperature sweep of the bgr model, -40 to 105 C in 5 C steps, at the supply of +vdd, the knee code of +trim and the slope code of +slope.
`timescale 1ns / 1ps

module bgr_model_sweep;

  real        vdda;
  real        temp_c;
  logic       tm;
  logic [1:0] sel;
  logic       m6off;
  logic       chop;
  logic signed [4:0] trim;
  logic signed [5:0] slope;
  real        vref;
  real        test;
  logic       test_driven;
  int         code;
  int         tap;

  bgr_model dut (
    .vdda(vdda), .temp_c(temp_c), .tm(tm), .sel(sel), .m6off(m6off), .chop(chop), .trim(trim),
    .slope(slope), .vref(vref), .test(test), .test_driven(test_driven)
  );

  initial begin
    if (!$value$plusargs("vdd=%f", vdda)) $fatal(1, "no +vdd= given");
    tm = 1'b0;
    sel = 2'b00;
    m6off = $test$plusargs("m6off");
    chop = $test$plusargs("chop");
    if (!$value$plusargs("trim=%d", code)) code = 0;
    if (code < -16 || code > 15) $fatal(1, "+trim=%0d lies outside -16 to 15", code);
    trim = code;
    if (!$value$plusargs("slope=%d", tap)) tap = 0;
    if (tap < -32 || tap > 31) $fatal(1, "+slope=%0d lies outside -32 to 31", tap);
    slope = tap;
    for (int step = 0; step <= 29; step++) begin
      temp_c = -40.0 + 5.0 * step;
      #1;
      $display("point %0.1f %.9f %.9f %.9f %.6e %.6e %.6e", temp_c, vref, dut.vbe, dut.vptat,
               dut.i_core, dut.i_out, dut.i6);
    end
    $finish;
  end

endmodule
