`timescale 1ns / 1ps

module tb_bgr_tar;

  localparam real PERIOD = 100.0;
  localparam int SEED = 1729;
  localparam int RANDOM_STEPS = 4000;
  localparam logic [31:0] SDO_PATTERN = 32'ha5c3_0f96;

  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic sen = 1'b0;
  logic rst_n = 1'b1;
  wire sdo, tm, sel_vref, sel_vbe, sel_vptat, m6off, chop;

  bgr_tar dut (
      .sclk(sclk),
      .sdi(sdi),
      .sen(sen),
      .rst_n(rst_n),
      .sdo(sdo),
      .tm(tm),
      .sel_vref(sel_vref),
      .sel_vbe(sel_vbe),
      .sel_vptat(sel_vptat),
      .m6off(m6off),
      .chop(chop)
  );

  int failures = 0;
  int unknown_outputs = 0;
  string test_case = "start";

  // REFERENCE MODEL
  // The count is an unbounded integer here, so a wrap in the design shows up.
  logic [15:0] ref_shift = '0;
  logic [15:0] ref_shadow = '0;
  int ref_count = 0;

  task automatic ref_reset();
    ref_shift = '0;
    ref_shadow = '0;
    ref_count = 0;
  endtask

  task automatic ref_clock(input logic enable, input logic data);
    if (enable) begin
      ref_shift = {ref_shift[14:0], data};
      ref_count++;
    end else begin
      if (ref_count == 16) ref_shadow = ref_shift;
      ref_count = 0;
    end
  endtask

  function automatic logic [6:0] ref_outputs();
    logic [6:0] word;  // sdo tm sel_vref sel_vbe sel_vptat m6off chop
    word = '0;
    word[6] = ref_shift[15];
    if (ref_shadow[0]) begin
      word[5] = 1'b1;
      case (ref_shadow[2:1])
        2'b01:   word[3] = 1'b1;
        2'b10:   word[2] = 1'b1;
        default: word[4] = 1'b1;
      endcase
      word[1] = ref_shadow[3];
      word[0] = ref_shadow[4];
    end
    return word;
  endfunction

  function automatic logic [6:0] dut_outputs();
    return {sdo, tm, sel_vref, sel_vbe, sel_vptat, m6off, chop};
  endfunction

  // CHECKS
  task automatic compare(input string where);
    logic [6:0] got, want;
    got  = dut_outputs();
    want = ref_outputs();
    if (got !== want) begin
      failures++;
      $display("FAIL %s %s: outputs %b, reference %b", test_case, where, got, want);
    end
  endtask

  // Outputs in the order sdo tm sel_vref sel_vbe sel_vptat m6off chop.
  task automatic expect_outputs(input logic [6:0] want, input string where);
    logic [6:0] got;
    got = dut_outputs();
    if (got !== want) begin
      failures++;
      $display("FAIL %s %s: outputs %b, expected %b", test_case, where, got, want);
    end
  endtask

  task automatic count_unknown(input string where);
    logic [6:0] got;
    got = dut_outputs();
    for (int i = 0; i < 7; i++) begin
      if (got[i] === 1'bx || got[i] === 1'bz) begin
        unknown_outputs++;
        $display("UNKNOWN %s: output bit %0d is %b", where, 6 - i, got[i]);
      end
    end
  endtask

  // STIMULUS
  // Inputs move in the middle of the low phase, far from either clock edge.
  task automatic clock(input logic enable, input logic data);
    #(PERIOD / 4);
    sen = enable;
    sdi = data;
    #(PERIOD / 4);
    sclk = 1'b1;
    ref_clock(enable, data);
    #(PERIOD / 4);
    compare("after clock");
    #(PERIOD / 4);
    sclk = 1'b0;
  endtask

  task automatic shift_bits(input logic [31:0] value, input int bits);
    for (int i = bits - 1; i >= 0; i--) clock(1'b1, i < 32 ? value[i] : 1'b0);
  endtask

  task automatic frame_end();
    clock(1'b0, 1'b0);
  endtask

  task automatic frame(input logic [31:0] value, input int bits);
    shift_bits(value, bits);
    frame_end();
  endtask

  // sen falls and rises again with sclk held low.
  task automatic sen_low_pulse();
    #(PERIOD / 2);
    sen = 1'b0;
    #(PERIOD);
    compare("sen low, no clock");
    sen = 1'b1;
    #(PERIOD / 2);
  endtask

  task automatic lower_sen();
    #(PERIOD / 2);
    sen = 1'b0;
    #(PERIOD / 2);
    compare("sen lowered");
  endtask

  task automatic pulse_reset();
    #(PERIOD / 4);
    rst_n = 1'b0;
    ref_reset();
    #(PERIOD / 4);
    compare("in reset");
    #(PERIOD / 4);
    rst_n = 1'b1;
    #(PERIOD / 4);
    compare("after reset");
    count_unknown("after reset pulse");
  endtask

  // Word with tm set and the given fields.
  function automatic logic [15:0] word(input logic [1:0] sel, input logic m6off_bit,
                                       input logic chop_bit, input logic test = 1'b1);
    return {8'h00, 3'b000, chop_bit, m6off_bit, sel, test};
  endfunction

  // DIRECTED CASES
  task automatic directed();
    test_case = "load16";
    frame(word(2'b01, 1'b1, 1'b0), 16);
    expect_outputs(7'b0_1_0_1_0_1_0, "vbe m6off loaded");

    test_case = "decode";
    frame(word(2'b00, 1'b0, 1'b0), 16);
    expect_outputs(7'b0_1_1_0_0_0_0, "sel 00");
    frame(word(2'b01, 1'b0, 1'b0), 16);
    expect_outputs(7'b0_1_0_1_0_0_0, "sel 01");
    frame(word(2'b10, 1'b0, 1'b0), 16);
    expect_outputs(7'b0_1_0_0_1_0_0, "sel 10");
    frame(word(2'b11, 1'b0, 1'b0), 16);
    expect_outputs(7'b0_1_1_0_0_0_0, "sel 11");
    frame(word(2'b00, 1'b1, 1'b0), 16);
    expect_outputs(7'b0_1_1_0_0_1_0, "m6off");
    frame(word(2'b00, 1'b0, 1'b1), 16);
    expect_outputs(7'b0_1_1_0_0_0_1, "chop");
    frame({8'hff, 3'b111, 5'b11111}, 16);
    expect_outputs(7'b1_1_1_0_0_1_1, "all bits set");
    frame({8'hff, 3'b111, 5'b11110}, 16);
    expect_outputs(7'b1_0_0_0_0_0_0, "tm 0 forces normal");
    frame({8'ha5, 3'b101, 5'b11010}, 16);
    expect_outputs(7'b1_0_0_0_0_0_0, "tm 0 with sel 01");
    frame({8'h5a, 3'b010, 5'b10101}, 16);
    expect_outputs(7'b0_1_0_0_1_0_1, "trim and reserved ignored");

    test_case = "short15";
    frame(word(2'b10, 1'b0, 1'b0), 16);
    frame(word(2'b01, 1'b1, 1'b1), 15);
    expect_outputs(7'b1_1_0_0_1_0_0, "15 bits dropped");

    test_case = "long17";
    frame({1'b0, word(2'b01, 1'b1, 1'b1)}, 17);
    expect_outputs(7'b0_1_0_0_1_0_0, "17 bits dropped");
    frame(32'h0000_000b, 32);
    expect_outputs(7'b0_1_0_0_1_0_0, "32 bits dropped");


    // Lengths that a 5-bit or 8-bit counter would wrap back to 16.
    test_case = "saturation";
    frame(32'h0000_000b, 48);
    expect_outputs(7'b0_1_0_0_1_0_0, "48 bits dropped");
    frame(32'h0000_000b, 272);
    expect_outputs(7'b0_1_0_0_1_0_0, "272 bits dropped");
    frame(32'h0000_000b, 300);
    expect_outputs(7'b0_1_0_0_1_0_0, "300 bits dropped");
    frame(32'h0000_000b, 16);
    expect_outputs(7'b0_1_0_1_0_1_0, "16 bits after a long frame load");

    test_case = "dropped_sen";
    frame(word(2'b00, 1'b0, 1'b0), 16);
    shift_bits(word(2'b01, 1'b1, 1'b0), 9);
    lower_sen();
    frame_end();
    expect_outputs(7'b0_1_1_0_0_0_0, "frame ended after 9 bits");
    frame(word(2'b01, 1'b1, 1'b0), 16);
    expect_outputs(7'b0_1_0_1_0_1_0, "next frame loads");

    test_case = "abort_no_end";
    frame(word(2'b00, 1'b0, 1'b0), 16);
    shift_bits(32'h15, 5);
    lower_sen();
    frame(word(2'b10, 1'b1, 1'b1), 16);
    expect_outputs(7'b0_1_1_0_0_0_0, "abort without frame end drops the next frame");

    test_case = "abort_with_end";
    shift_bits(32'h15, 5);
    lower_sen();
    frame_end();
    frame(word(2'b10, 1'b1, 1'b1), 16);
    expect_outputs(7'b0_1_0_0_1_1_1, "abort with frame end loads the next frame");

    test_case = "fragments";
    frame(word(2'b00, 1'b0, 1'b0), 16);
    shift_bits(32'h00, 8);
    sen_low_pulse();
    shift_bits(word(2'b01, 1'b0, 1'b1), 8);
    frame_end();
    expect_outputs(7'b0_1_0_1_0_0_1, "two 8-bit fragments load");

    test_case = "sdo";
    frame(word(2'b01, 1'b0, 1'b1), 16);
    for (int i = 31; i >= 0; i--) begin
      clock(1'b1, SDO_PATTERN[i]);
      if (i <= 16 && sdo !== SDO_PATTERN[i+15]) begin
        failures++;
        $display("FAIL sdo: bit %0d of the pattern not on sdo 15 clocks later", i + 15);
      end
    end
    frame_end();
    expect_outputs({SDO_PATTERN[15], 6'b1_0_1_0_0_1}, "32 bits dropped");
    frame(32'h8001, 16);
    expect_outputs(7'b1_1_1_0_0_0_0, "sdo holds after frame end");

    test_case = "reset_mid_frame";
    frame(word(2'b10, 1'b1, 1'b0), 16);
    shift_bits(32'hff, 8);
    pulse_reset();
    expect_outputs(7'b0_0_0_0_0_0_0, "reset clears everything");
    shift_bits(word(2'b01, 1'b0, 1'b0), 8);
    frame_end();
    expect_outputs(7'b0_0_0_0_0_0_0, "8 bits after reset dropped");
    frame(word(2'b01, 1'b0, 1'b0), 16);
    expect_outputs(7'b0_1_0_1_0_0_0, "full frame after reset loads");

    test_case = "reset_during_clock";
    shift_bits(word(2'b10, 1'b0, 1'b0), 16);
    #(PERIOD / 4);
    rst_n = 1'b0;
    ref_reset();
    #(PERIOD / 4);
    sclk = 1'b1;
    #(PERIOD / 4);
    sen = 1'b0;
    compare("clocked in reset");
    sclk = 1'b0;
    #(PERIOD / 4);
    sclk = 1'b1;
    #(PERIOD / 4);
    expect_outputs(7'b0_0_0_0_0_0_0, "frame end in reset");
    sclk = 1'b0;
    rst_n = 1'b1;
    #(PERIOD / 2);
    count_unknown("after reset with clocks");
    frame(word(2'b10, 1'b0, 1'b0), 16);
    expect_outputs(7'b0_1_0_0_1_0_0, "frame after reset loads");
  endtask

  // RANDOM SEQUENCE
  task automatic random_sequence();
    integer seed;
    int choice;
    seed = SEED;
    test_case = "random";
    for (int step = 0; step < RANDOM_STEPS; step++) begin
      choice = {$random(seed)} % 100;
      if (choice < 55) clock(1'b1, $random(seed));
      else if (choice < 80) frame($random(seed), 14 + {$random(seed)} % 5);
      else if (choice < 92) frame_end();
      else if (choice < 98) sen_low_pulse();
      else pulse_reset();
    end
    frame_end();
  endtask

  // MAIN
  initial begin
    #(PERIOD / 10);
    rst_n = 1'b0;
    ref_reset();
    #(PERIOD / 10);
    count_unknown("in reset, before any clock");
    #(PERIOD / 2);
    rst_n = 1'b1;
    #(PERIOD / 10);
    count_unknown("after reset, before any clock");
    compare("after reset");

    directed();
    random_sequence();

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // A hung simulation must never print its figures.
  initial begin
    #(PERIOD * 400000);
    $display("FATAL timeout");
    $fatal(1);
  end

endmodule
