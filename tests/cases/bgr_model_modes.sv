// Drives the bgr model through its modes, trim codes and slope codes and prints one line a case.
`timescale 1ns / 1ps

module bgr_model_modes;

  real        vdda = 3.3;
  real        temp_c = 27.0;
  logic       tm = 1'b0;
  logic [1:0] sel = 2'b00;
  logic       m6off = 1'b0;
  logic       chop = 1'b0;
  logic signed [4:0] trim = 5'sd0;
  logic signed [5:0] slope = 6'sd0;
  real        vref;
  real        test;
  logic       test_driven;

  bgr_model dut (
    .vdda(vdda), .temp_c(temp_c), .tm(tm), .sel(sel), .m6off(m6off), .chop(chop), .trim(trim),
    .slope(slope), .vref(vref), .test(test), .test_driven(test_driven)
  );

  task automatic show(input string name);
    #1 $display("mode %s %.12f %.12f %0d %.12e %.12e %.12e %.12e", name, vref, test, test_driven, dut.i_core,
                dut.i6, dut.r4, dut.r2);
  endtask

  initial begin
    show("normal");
    tm = 1'b1;
    sel = 2'b00; show("sel_vref");
    sel = 2'b01; show("sel_vbe");
    sel = 2'b10; show("sel_vptat");
    sel = 2'b11; show("sel_other");
    tm = 1'b0; sel = 2'b00;
    m6off = 1'b1; show("m6off");
    m6off = 1'b0;
    chop = 1'b1; show("chop");
    chop = 1'b0;
    vdda = 3.6; show("supply");
    vdda = 3.3;

    // TRIM
    trim = 5'sd15; show("trim_high");
    trim = -5'sd16; show("trim_low");
    temp_c = 87.0;
    trim = 5'sd0; show("hot");
    trim = 5'sd15; show("hot_trim_high");
    trim = -5'sd16; show("hot_trim_low");
    trim = 5'sd0;

    // SLOPE
    temp_c = 27.0;
    slope = 6'sd31; show("slope_high");
    slope = -6'sd32; show("slope_low");
    tm = 1'b1; sel = 2'b10;
    slope = 6'sd31; show("slope_high_vptat");
    tm = 1'b0; sel = 2'b00;
    temp_c = 87.0;
    slope = 6'sd0; show("hot_slope_zero");
    slope = 6'sd31; show("hot_slope_high");
    slope = -6'sd32; show("hot_slope_low");
    $finish;
  end

endmodule
