// Serial test-access register of the bgr macro.
`timescale 1ns / 1ps

module bgr_tar (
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
    output logic [4:0] trim,
    output logic [5:0] slope
);

  localparam int unsigned WIDTH = 16;
  localparam logic [4:0] FULL = 5'd16;
  localparam logic [4:0] OVER = 5'd17;

  logic [WIDTH-1:0] shift;
  logic [WIDTH-1:0] shadow;
  logic [4:0] count;  // bits since the last frame end, held at OVER

  // SHIFT AND COUNT
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      shift <= '0;
      count <= '0;
    end else if (sen) begin
      shift <= {shift[WIDTH-2:0], sdi};
      if (count != OVER) count <= count + 5'd1;
    end else begin
      count <= '0;
    end
  end

  // FRAME END
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) shadow <= '0;
    else if (!sen && count == FULL) shadow <= shift;
  end

  // DECODE
  logic [1:0] sel;
  assign sel = shadow[2:1];

  assign sdo       = shift[WIDTH-1];
  assign tm        = shadow[0];
  assign sel_vref  = tm && (sel == 2'b00 || sel == 2'b11);
  assign sel_vbe   = tm && sel == 2'b01;
  assign sel_vptat = tm && sel == 2'b10;
  assign m6off     = tm && shadow[3];
  assign chop      = tm && shadow[4];

  // Both trims act in normal mode as well, so tm gates neither.
  assign trim      = shadow[12:8];
  assign slope     = {shadow[15:13], shadow[7:5]};

endmodule
