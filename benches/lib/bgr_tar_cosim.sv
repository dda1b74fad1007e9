// Test-access register as ngspice's d_cosim runs it.
`timescale 1ns / 1ps

module bgr_tar_cosim (
    input  logic sclk,
    input  logic sdi,
    input  logic sen,
    input  logic rst_n,
    output logic sdo,
    output logic tm,
    output logic sel_vref,
    output logic sel_vbe,
    output logic sel_vptat,
    output logic m6off,
    output logic chop,
    output logic trim0,
    output logic trim1,
    output logic trim2,
    output logic trim3,
    output logic trim4,
    output logic slope0,
    output logic slope1,
    output logic slope2,
    output logic slope3,
    output logic slope4,
    output logic slope5
);

  // The ivlng shim drives every input to 0 before the register waits on its edges, so a reset held low from
  // time 0 would be missed. Every input arrives one tick later, which turns that reset into an edge.
  logic sclk_late, sdi_late, sen_late, rst_n_late;
  assign #1 {sclk_late, sdi_late, sen_late, rst_n_late} = {sclk, sdi, sen, rst_n};

  // The bridges take one bit a port, so each code leaves as scalar outputs.
  logic [4:0] trim;
  logic [5:0] slope;
  assign {trim4, trim3, trim2, trim1, trim0} = trim;
  assign {slope5, slope4, slope3, slope2, slope1, slope0} = slope;

  bgr_tar register (
      .sclk(sclk_late),
      .sdi(sdi_late),
      .sen(sen_late),
      .rst_n(rst_n_late),
      .sdo(sdo),
      .tm(tm),
      .sel_vref(sel_vref),
      .sel_vbe(sel_vbe),
      .sel_vptat(sel_vptat),
      .m6off(m6off),
      .chop(chop),
      .trim(trim),
      .slope(slope)
  );

endmodule
