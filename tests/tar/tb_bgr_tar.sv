`timescale 1ns / 1ps

module tb_bgr_tar;

  localparam real PERIOD = 100.0;
  localparam int SEED = 1729;
  localparam int RANDOM_STEPS = 4000;
  localparam logic [31:0] SDO_PATTERN = 32'ha5c3_0f96;

  // The hot insertion temperature, where the m6off step (about -4 mV) and the chop step
  // (about +4 mV) are both large and of opposite sign, so a swapped line or tap shows.
  localparam real SUPPLY_V = 3.3;
  localparam real TEMP_C = 85.0;
  localparam real TOLERANCE_V = 1e-9;
  localparam real LEAST_STEP_V = 1e-3;
  localparam logic [4:0] TRIM_CODE = 5'd15;  // the largest knee shift, about +9 mV at 85 C
  localparam logic [5:0] SLOPE_CODE = 6'd31;  // the highest tap, about +9 mV at 85 C

  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic sen = 1'b0;
  logic rst_n = 1'b1;
  real vdda = SUPPLY_V;
  real temp_c = TEMP_C;
  real vref, test;
  wire test_driven, sdo;

  bgr_macro dut (
      .vdda(vdda),
      .temp_c(temp_c),
      .sclk(sclk),
      .sdi(sdi),
      .sen(sen),
      .rst_n(rst_n),
      .vref(vref),
      .test(test),
      .test_driven(test_driven),
      .sdo(sdo)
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

  function automatic logic [4:0] ref_trim();
    return ref_shadow[12:8];
  endfunction

  function automatic logic [5:0] ref_slope();
    return {ref_shadow[15:13], ref_shadow[7:5]};
  endfunction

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

  // REFERENCE ANALOG
  // A second model follows the reference register, and a third stays in normal mode.
  logic ref_tm, ref_m6off, ref_chop;
  logic [1:0] ref_sel;
  assign ref_tm = ref_shadow[0];
  assign ref_sel = ref_shadow[2:1];
  assign ref_m6off = ref_tm && ref_shadow[3];
  assign ref_chop = ref_tm && ref_shadow[4];

  real expected_vref, expected_test, normal_vref, normal_test;
  logic expected_driven, normal_driven;

  bgr_model expected (
      .vdda(vdda), .temp_c(temp_c), .tm(ref_tm), .sel(ref_sel), .m6off(ref_m6off), .chop(ref_chop),
      .trim(ref_shadow[12:8]), .slope({ref_shadow[15:13], ref_shadow[7:5]}), .vref(expected_vref),
      .test(expected_test), .test_driven(expected_driven)
  );

  bgr_model normal (
      .vdda(vdda), .temp_c(temp_c), .tm(1'b0), .sel(2'b00), .m6off(1'b0), .chop(1'b0), .trim(5'd0),
      .slope(6'd0), .vref(normal_vref), .test(normal_test), .test_driven(normal_driven)
  );

  // Test mode with m6off alone and with chop alone, and normal mode with each trim, for the bench's
  // own check of its steps.
  real m6off_vref, chop_vref, trim_vref, slope_vref;
  real unused_test_m6off, unused_test_chop, unused_test_trim, unused_test_slope;
  logic unused_driven_m6off, unused_driven_chop, unused_driven_trim, unused_driven_slope;

  bgr_model m6off_only (
      .vdda(vdda), .temp_c(temp_c), .tm(1'b1), .sel(2'b00), .m6off(1'b1), .chop(1'b0), .trim(5'd0),
      .slope(6'd0), .vref(m6off_vref), .test(unused_test_m6off), .test_driven(unused_driven_m6off)
  );

  bgr_model chop_only (
      .vdda(vdda), .temp_c(temp_c), .tm(1'b1), .sel(2'b00), .m6off(1'b0), .chop(1'b1), .trim(5'd0),
      .slope(6'd0), .vref(chop_vref), .test(unused_test_chop), .test_driven(unused_driven_chop)
  );

  bgr_model trim_only (
      .vdda(vdda), .temp_c(temp_c), .tm(1'b0), .sel(2'b00), .m6off(1'b0), .chop(1'b0), .trim(TRIM_CODE),
      .slope(6'd0), .vref(trim_vref), .test(unused_test_trim), .test_driven(unused_driven_trim)
  );

  bgr_model slope_only (
      .vdda(vdda), .temp_c(temp_c), .tm(1'b0), .sel(2'b00), .m6off(1'b0), .chop(1'b0), .trim(5'd0),
      .slope(SLOPE_CODE), .vref(slope_vref), .test(unused_test_slope), .test_driven(unused_driven_slope)
  );

  // The decoded lines are inside the macro view, so they are read through its hierarchy.
  function automatic logic [6:0] dut_outputs();
    return {sdo, dut.tm, dut.sel_vref, dut.sel_vbe, dut.sel_vptat, dut.m6off, dut.chop};
  endfunction

  function automatic logic [4:0] dut_trim();
    return dut.trim;
  endfunction

  function automatic logic [5:0] dut_slope();
    return dut.slope;
  endfunction

  // CHECKS
  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Test pin and VREF of the macro against the reference model.
  task automatic check_pins(input string where);
    real node, step, model_step;
    if (test_driven !== ref_tm) begin
      failures++;
      $display("FAIL %s %s: test_driven %b, expected %b", test_case, where, test_driven, ref_tm);
    end
    if (ref_tm) begin
      case (ref_sel)
        2'b01:   node = expected.vbe;
        2'b10:   node = expected.vptat;
        default: node = expected.vref;
      endcase
      if (magnitude(test - node) > TOLERANCE_V) begin
        failures++;
        $display("FAIL %s %s: test pin %.6f V, selected node %.6f V (sel %b)", test_case, where,
                 test, node, ref_sel);
      end
    end
    step = vref - normal_vref;
    model_step = expected_vref - normal_vref;
    if (magnitude(step - model_step) > TOLERANCE_V) begin
      failures++;
      $display("FAIL %s %s: VREF step %.4f mV, model %.4f mV (tm %b m6off %b chop %b)", test_case,
               where, step * 1e3, model_step * 1e3, ref_tm, ref_m6off, ref_chop);
      $display("FAIL %s %s: trim %0d and slope %0d in the reference", test_case, where, $signed(ref_trim()),
               $signed(ref_slope()));
    end
  endtask

  task automatic compare(input string where);
    logic [6:0] got, want;
    got  = dut_outputs();
    want = ref_outputs();
    if (got !== want) begin
      failures++;
      $display("FAIL %s %s: outputs %b, reference %b", test_case, where, got, want);
    end
    if (dut_trim() !== ref_trim()) begin
      failures++;
      $display("FAIL %s %s: trim %b, reference %b", test_case, where, dut_trim(), ref_trim());
    end
    if (dut_slope() !== ref_slope()) begin
      failures++;
      $display("FAIL %s %s: slope %b, reference %b", test_case, where, dut_slope(), ref_slope());
    end
    check_pins(where);
  endtask

  // A bench whose steps vanish or coincide cannot tell m6off from chop, nor see either trim.
  task automatic check_steps();
    real m6off_step, chop_step, trim_step, slope_step;
    m6off_step = m6off_vref - normal_vref;
    chop_step = chop_vref - normal_vref;
    trim_step = trim_vref - normal_vref;
    slope_step = slope_vref - normal_vref;
    $display("steps at %.1f C and %.2f V: m6off %.4f mV, chop %.4f mV, trim %0d %.4f mV, slope %0d %.4f mV",
             temp_c, vdda, m6off_step * 1e3, chop_step * 1e3, TRIM_CODE, trim_step * 1e3, SLOPE_CODE,
             slope_step * 1e3);
    if (magnitude(m6off_step) < LEAST_STEP_V || magnitude(chop_step) < LEAST_STEP_V ||
        magnitude(m6off_step - chop_step) < LEAST_STEP_V) begin
      failures++;
      $display("FAIL steps: m6off and chop steps must each exceed %.1f mV and differ by as much",
               LEAST_STEP_V * 1e3);
    end
    if (trim_step < LEAST_STEP_V) begin
      failures++;
      $display("FAIL steps: trim %0d must raise VREF by more than %.1f mV", TRIM_CODE, LEAST_STEP_V * 1e3);
    end
    if (slope_step < LEAST_STEP_V) begin
      failures++;
      $display("FAIL steps: slope %0d must raise VREF by more than %.1f mV", SLOPE_CODE, LEAST_STEP_V * 1e3);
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

  task automatic expect_trim(input logic [4:0] want, input string where);
    if (dut_trim() !== want) begin
      failures++;
      $display("FAIL %s %s: trim %b, expected %b", test_case, where, dut_trim(), want);
    end
  endtask

  task automatic expect_slope(input logic [5:0] want, input string where);
    if (dut_slope() !== want) begin
      failures++;
      $display("FAIL %s %s: slope %b, expected %b", test_case, where, dut_slope(), want);
    end
  endtask

  // VREF against the normal-mode model at both codes 0, which only the trims may move while tm is 0.
  task automatic expect_vref_moved(input logic moved, input string where);
    if ((magnitude(vref - normal_vref) > TOLERANCE_V) !== moved) begin
      failures++;
      $display("FAIL %s %s: VREF %.6f V, %.6f V at code 0, expected %s", test_case, where, vref,
               normal_vref, moved ? "a step" : "no step");
    end
  endtask

  task automatic count_unknown(input string where);
    logic [6:0] got;
    logic [4:0] code;
    logic [5:0] tap;
    got = dut_outputs();
    code = dut_trim();
    tap = dut_slope();
    for (int i = 0; i < 7; i++) begin
      if (got[i] === 1'bx || got[i] === 1'bz) begin
        unknown_outputs++;
        $display("UNKNOWN %s: output bit %0d is %b", where, 6 - i, got[i]);
      end
    end
    for (int i = 0; i < 5; i++) begin
      if (code[i] === 1'bx || code[i] === 1'bz) begin
        unknown_outputs++;
        $display("UNKNOWN %s: trim bit %0d is %b", where, i, code[i]);
      end
    end
    for (int i = 0; i < 6; i++) begin
      if (tap[i] === 1'bx || tap[i] === 1'bz) begin
        unknown_outputs++;
        $display("UNKNOWN %s: slope bit %0d is %b", where, i, tap[i]);
      end
    end
    if (test_driven === 1'bx || test_driven === 1'bz) begin
      unknown_outputs++;
      $display("UNKNOWN %s: test_driven is %b", where, test_driven);
    end
    // NaN is the only unknown that a real can hold
    if (vref != vref || test != test) begin
      unknown_outputs++;
      $display("UNKNOWN %s: vref %f, test %f", where, vref, test);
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
    expect_outputs(7'b0_1_0_0_1_0_1, "trim and slope beside the test mode");
    expect_trim(5'b11010, "trim decoded beside the test mode");
    expect_slope(6'b010_010, "slope decoded beside the test mode");

    // One trim bit at a time, alone and beside a test-mode word: only its own line may move.
    test_case = "trim_walk";
    for (int bit_index = 8; bit_index <= 12; bit_index++) begin
      frame(32'h1 << bit_index, 16);
      expect_outputs(7'b0_0_0_0_0_0_0, $sformatf("bit %0d alone", bit_index));
      expect_trim(5'b1 << (bit_index - 8), $sformatf("bit %0d alone", bit_index));
      expect_slope(6'b000000, $sformatf("bit %0d alone", bit_index));
      expect_vref_moved(1'b1, $sformatf("bit %0d alone", bit_index));
      frame((32'h1 << bit_index) | word(2'b10, 1'b1, 1'b0), 16);
      expect_outputs(7'b0_1_0_0_1_1_0, $sformatf("bit %0d with vptat and m6off", bit_index));
      expect_trim(5'b1 << (bit_index - 8), $sformatf("bit %0d with vptat and m6off", bit_index));
    end
    frame({3'b000, TRIM_CODE, 8'h00}, 16);
    expect_outputs(7'b0_0_0_0_0_0_0, "trim code in normal mode");
    expect_trim(TRIM_CODE, "trim code in normal mode");
    frame({3'b000, 5'b10000, 8'h00}, 16);
    expect_trim(5'b10000, "lowest code");

    // Bits 7:5 carry slope bits 0 to 2 and bits 15:13 slope bits 3 to 5; sdo shows bit 15.
    test_case = "slope_walk";
    for (int slope_bit = 0; slope_bit < 6; slope_bit++) begin
      int bit_index;
      bit_index = slope_bit < 3 ? slope_bit + 5 : slope_bit + 10;
      frame(32'h1 << bit_index, 16);
      expect_outputs({bit_index == 15, 6'b00_0000}, $sformatf("bit %0d alone", bit_index));
      expect_slope(6'b1 << slope_bit, $sformatf("bit %0d alone", bit_index));
      expect_trim(5'b00000, $sformatf("bit %0d alone", bit_index));
      expect_vref_moved(1'b1, $sformatf("bit %0d alone", bit_index));
      frame((32'h1 << bit_index) | word(2'b01, 1'b0, 1'b1), 16);
      expect_outputs({bit_index == 15, 6'b1_0_1_0_0_1}, $sformatf("bit %0d with vbe and chop", bit_index));
      expect_slope(6'b1 << slope_bit, $sformatf("bit %0d with vbe and chop", bit_index));
      expect_trim(5'b00000, $sformatf("bit %0d with vbe and chop", bit_index));
    end
    frame({3'b011, 5'b00000, 3'b111, 5'b00000}, 16);
    expect_outputs(7'b0_0_0_0_0_0_0, "slope +31 in normal mode");
    expect_slope(6'b011_111, "slope +31 in normal mode");
    expect_vref_moved(1'b1, "slope +31 in normal mode");
    frame({3'b100, 5'b00000, 3'b000, 5'b00000}, 16);
    expect_outputs(7'b1_0_0_0_0_0_0, "slope -32 in normal mode");
    expect_slope(6'b100_000, "slope -32 in normal mode");
    expect_vref_moved(1'b1, "slope -32 in normal mode");
    frame({3'b101, 5'b00000, 3'b010, 5'b00000}, 16);
    expect_slope(6'b101_010, "slope -22 in normal mode");
    frame({3'b000, 5'b00000, 3'b000, 5'b00000}, 16);
    expect_slope(6'b000_000, "slope 0 written back");
    expect_vref_moved(1'b0, "slope 0 written back");

    test_case = "trim_reset";
    frame({3'b111, 5'b11111, 3'b111, 5'b00000}, 16);
    expect_trim(5'b11111, "all trim bits set");
    expect_slope(6'b111_111, "all slope bits set");
    pulse_reset();
    expect_trim(5'b00000, "reset clears the trim");
    expect_slope(6'b000_000, "reset clears the slope");
    expect_vref_moved(1'b0, "reset clears both codes");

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
    check_steps();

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
