// Controller testbench

`timescale 1ns/1ps

module controller_tb;

  localparam real HalfPeriod    = 31.25;
  localparam int  WakeClocks    = 32;
  localparam int  ReadingClocks = 258;
  localparam int  TestClocks    = WakeClocks + 20 * ReadingClocks;
  localparam int  Never         = -1;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       tm    = 1'b0;
  logic       cmp   = 1'b0;
  logic       cmp2  = 1'b0;
  logic       smp, cmp_en, ota_en, int_rst, phase, up, fb_on, done, clip, valid;
  logic [9:0] dac, code;
  logic [3:0] mct;
  logic [7:0] count_d, count_i;

  controller dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .tm      (tm),
    .cmp     (cmp),
    .cmp2    (cmp2),
    .smp     (smp),
    .cmp_en  (cmp_en),
    .dac     (dac),
    .ota_en  (ota_en),
    .int_rst (int_rst),
    .phase   (phase),
    .up      (up),
    .fb_on   (fb_on),
    .code    (code),
    .done    (done),
    .mct     (mct),
    .count_d (count_d),
    .count_i (count_i),
    .clip    (clip),
    .valid   (valid)
  );

  int checks              = 0;
  int failures            = 0;
  int unknown_after_reset = 0;
  int conversions         = 0;
  int pairs               = 0;
  int seed                = 7;
  bit clock_on            = 1'b0;
  bit reset_seen          = 1'b0;

  // Record one check
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40)
        $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Clock
  always begin
    #(HalfPeriod);
    if (clock_on)
      clk = ~clk;
  end

  // Count unknown outputs after the first reset
  always @(clk or rst_n) begin
    #1;
    if (reset_seen && (^{smp, cmp_en, dac, ota_en, int_rst, phase, up, fb_on, code, done,
                         mct, count_d, count_i, clip, valid} === 1'bx))
      unknown_after_reset++;
  end

  // Snapshot the test-mode drive just before each rising edge
  logic [11:0] before_edge = 12'd0;

  always @(negedge clk) begin
    #28;
    before_edge = {dac, up, fb_on};
  end

  // SAR input and comparator
  // Off-duty comparator output is random, so a sample at a wrong edge shows up
  // as a wrong code.
  real vin           = 0.5;
  real held          = 0.0;
  int  expected_code = 0;
  int  noise;

  always @(negedge smp) begin
    held          = vin;
    expected_code = $rtoi(held);
  end

  always @(negedge clk) begin
    noise = $random(seed);
    if (cmp_en === 1'b1)
      cmp <= #8 (held > $itor(dac));
    else
      cmp <= #8 noise[0];
  end

  // Array widths and integrator
  real width [0:9];
  real weight [0:9];
  real vos          = 0.0;
  real cmp_os       = 0.0;
  real v_int        = 0.0;
  real fb_phi1      = 0.0;
  logic [9:0] pattern_phi1 = 10'd0;
  int  decision_noise;

  function automatic real charge(input logic [9:0] pattern);
    real sum;
    sum = 0.0;
    for (int j = 0; j < 10; j++)
      if (pattern[j])
        sum = sum + weight[j];
    return sum;
  endfunction

  function automatic real feedback();
    if (fb_on !== 1'b1)
      return 0.0;
    return (up === 1'b1) ? -4.0 : 4.0;
  endfunction

  // Fire the second comparator at the start of phi1
  always @(posedge clk) begin
    #1;
    decision_noise = $random(seed);
    if (ota_en === 1'b1 && int_rst === 1'b1) begin
      v_int = 0.0;
      cmp2 <= #3 decision_noise[0];
    end else if (ota_en === 1'b1 && phase === 1'b0) begin
      cmp2 <= #3 (v_int + cmp_os > 0.0);
    end else if (ota_en === 1'b1) begin
      cmp2 <= #3 decision_noise[0];
    end
  end

  // Integrate once the phi2 pattern has settled
  always @(negedge clk) begin
    #2;
    if (ota_en === 1'b1 && int_rst === 1'b0) begin
      if (phase === 1'b0) begin
        pattern_phi1 = dac;
        fb_phi1      = feedback();
      end else begin
        v_int = v_int + (charge(pattern_phi1) - charge(dac)) + (feedback() - fb_phi1) + vos;
      end
    end
  end

  // Build weights from widths, bit 0 first
  task automatic build_weights();
    real lower;
    lower = 0.0;
    for (int i = 0; i < 10; i++) begin
      weight[i] = width[i] + lower;
      lower     = lower + weight[i];
    end
  endtask

  // Count of an ideal first-order loop over 128 cycles
  function automatic int ideal_count(input real drive);
    real level;
    int  count;
    level = 0.0;
    count = 0;
    for (int k = 0; k < 128; k++) begin
      if (level + cmp_os > 0.0) begin
        count++;
        level = level + drive - 4.0;
      end else begin
        level = level + drive + 4.0;
      end
    end
    return count;
  endfunction

  function automatic logic [9:0] pattern_a(input int index, input bit inverted);
    logic [9:0] one_hot;
    one_hot = 10'd1 << index;
    return inverted ? ~one_hot : one_hot;
  endfunction

  function automatic logic [9:0] pattern_b(input int index, input bit inverted);
    logic [9:0] lower;
    lower = (10'd1 << index) - 10'd1;
    return inverted ? ~lower : lower;
  endfunction

  // Draw a dyadic value so that the model and the reference round alike
  function automatic real dyadic(input int low_64ths, input int high_64ths);
    int span;
    int draw;
    span = high_64ths - low_64ths + 1;
    draw = $random(seed);
    if (draw < 0)
      draw = -draw;
    return $itor(low_64ths + draw % span) / 64.0;
  endfunction

  // Next SAR input, corners first
  function automatic real next_input(input int frame);
    int draw;
    case (frame)
      0: return 0.25;
      1: return 1023.75;
      2: return 511.5;
      3: return 512.5;
      4: return 0.75;
      5: return 1022.5;
      6: return 255.5;
      7: return 256.5;
      8: return 767.25;
      9: return 1.5;
      default: begin
        draw = $random(seed);
        return $itor(draw & 1023) + ($itor((draw >>> 10) & 7) + 0.5) / 8.0;
      end
    endcase
  endfunction

  // Literal expectations for a pair, -1 where none
  int literal_d [0:9];
  int literal_i [0:9];

  task automatic clear_literals();
    for (int i = 0; i < 10; i++) begin
      literal_d[i] = -1;
      literal_i[i] = -1;
    end
  endtask

  task automatic rise();
    @(posedge clk);
    #2;
  endtask

  task automatic fall();
    @(negedge clk);
    #2;
  endtask

  task automatic check_reset_values(input string when);
    check(smp === 1'b1 && cmp_en === 1'b0 && dac === 10'd0 && ota_en === 1'b0 &&
          int_rst === 1'b0 && phase === 1'b0 && up === 1'b0 && fb_on === 1'b0 &&
          code === 10'd0 && done === 1'b0 && mct === 4'd0 && count_d === 8'd0 &&
          count_i === 8'd0 && clip === 1'b0 && valid === 1'b0,
          $sformatf("%s: outputs at reset values", when));
  endtask

  // Walk conversion clocks from slot first_slot
  int         frame_index = 0;
  int         slot_after  = 0;
  logic [9:0] last_code   = 10'd0;

  task automatic walk_conversion(input int first_slot, input int clocks);
    int         slot;
    int         trial;
    logic [9:0] expected_dac;
    logic [9:0] settled;

    for (int i = 0; i < clocks; i++) begin
      rise();
      slot = (first_slot + i) % 16;

      if (slot == 0) begin
        vin = next_input(frame_index);
        frame_index++;
      end

      check(smp === (slot < 4), $sformatf("t = %0d: smp %b", slot, smp));
      check(cmp_en === (slot >= 4 && slot <= 13), $sformatf("t = %0d: cmp_en %b", slot, cmp_en));
      check(done === (slot == 14), $sformatf("t = %0d: done %b", slot, done));
      check(ota_en === 1'b0 && int_rst === 1'b0 && phase === 1'b0 && up === 1'b0 &&
            fb_on === 1'b0 && valid === 1'b0,
            $sformatf("t = %0d: test outputs idle in conversion", slot));

      // Expect the resolved bits, the trial bit and zeros below
      if (slot < 4) begin
        expected_dac = 10'd0;
      end else if (slot <= 13) begin
        trial        = 13 - slot;
        expected_dac = (10'(expected_code) & ~((10'd2 << trial) - 10'd1)) | (10'd1 << trial);
      end else begin
        expected_dac = 10'(expected_code);
      end
      check(dac === expected_dac, $sformatf("t = %0d: dac %b, expected %b", slot, dac, expected_dac));

      if (slot == 14) begin
        check(code === 10'(expected_code),
              $sformatf("code %0d for input %.3f, expected %0d", code, held, expected_code));
        conversions++;
        last_code = code;
      end else begin
        check(code === last_code, $sformatf("t = %0d: code moved to %0d", slot, code));
      end

      // Hold the array through the falling edge
      settled = dac;
      fall();
      check(dac === settled && up === 1'b0 && fb_on === 1'b0,
            $sformatf("t = %0d: dac moved on the falling edge", slot));
    end
    slot_after = (first_slot + clocks) % 16;
  endtask

  // Raise or drop tm away from the edge
  task automatic set_tm(input bit level);
    #8;
    tm = level;
  endtask

  typedef enum int {WAKE_CLOCK, RESET_CLOCK, PHI1_CLOCK, PHI2_CLOCK, IDLE_CLOCK} clock_e;

  function automatic string clock_name(input clock_e kind);
    case (kind)
      WAKE_CLOCK:  return "wake";
      RESET_CLOCK: return "reset";
      PHI1_CLOCK:  return "phi1";
      PHI2_CLOCK:  return "phi2";
      default:     return "idle";
    endcase
  endfunction

  // Walk a self-test from wake clock 0
  // drop_at is the clock after which tm falls, reset_at the clock in which
  // rst_n is pulled low. Either ends the walk.
  task automatic walk_test(input int drop_at, input int reset_at);
    int         m;
    int         reading;
    int         position;
    int         index;
    bit         inverted;
    bit         up_phi1;
    int         tally_direct;
    int         tally;
    int         expected_d;
    int         expected_i;
    bit         expected_clip;
    clock_e     kind;

    up_phi1      = 1'b0;
    tally_direct = 0;
    tally        = 0;

    for (int n = 0; n < TestClocks + 100000; n++) begin
      rise();

      // Decode the clock
      if (n < WakeClocks) begin
        kind     = WAKE_CLOCK;
        index    = 9;
        inverted = 1'b0;
      end else if (n < TestClocks) begin
        m        = n - WakeClocks;
        reading  = m / ReadingClocks;
        position   = m % ReadingClocks;
        index    = 9 - reading / 2;
        inverted = reading % 2;
        if (position < 2)
          kind = RESET_CLOCK;
        else if ((position - 2) % 2 == 0)
          kind = PHI1_CLOCK;
        else
          kind = PHI2_CLOCK;
      end else begin
        kind     = IDLE_CLOCK;
        index    = 0;
        inverted = 1'b0;
      end

      check({dac, up, fb_on} === before_edge,
            $sformatf("test clock %0d (%s): dac, up or fb_on moved on the rising edge", n, clock_name(kind)));

      check(ota_en === (n < TestClocks) && smp === (n >= TestClocks) && cmp_en === 1'b0 && done === 1'b0 &&
            int_rst === (kind == WAKE_CLOCK || kind == RESET_CLOCK) && phase === (kind == PHI2_CLOCK) &&
            code === last_code,
            $sformatf("test clock %0d (%s): ota_en %b int_rst %b phase %b smp %b cmp_en %b done %b",
                      n, clock_name(kind), ota_en, int_rst, phase, smp, cmp_en, done));

      // Expect a pair after every inverted reading
      if (n >= WakeClocks + 2 * ReadingClocks && n <= TestClocks &&
          (n - WakeClocks) % (2 * ReadingClocks) == 0) begin
        m             = 10 - (n - WakeClocks) / (2 * ReadingClocks);
        expected_d    = ideal_count(width[m] + vos);
        expected_i    = ideal_count(-width[m] + vos);
        expected_clip = (expected_d <= 1 || expected_d >= 127 || expected_i <= 1 || expected_i >= 127);
        $display("  mct %0d: count_d %0d count_i %0d clip %b valid %b (width %.4f LSB, expected %0d %0d %b)",
                 mct, count_d, count_i, clip, valid, width[m], expected_d, expected_i, expected_clip);
        check(valid === 1'b1 && mct === 4'(m), $sformatf("pair %0d: valid %b mct %0d", m, valid, mct));
        check(count_d === 8'(expected_d) && count_i === 8'(expected_i),
              $sformatf("pair %0d: counts %0d %0d, expected %0d %0d", m, count_d, count_i, expected_d, expected_i));
        check(count_d === 8'(tally_direct) && count_i === 8'(tally),
              $sformatf("pair %0d: counts %0d %0d, decisions seen on up %0d %0d", m, count_d, count_i, tally_direct, tally));
        check(clip === expected_clip, $sformatf("pair %0d: clip %b", m, clip));
        if (literal_d[m] >= 0)
          check(count_d === 8'(literal_d[m]), $sformatf("pair %0d: count_d %0d, expected %0d", m, count_d, literal_d[m]));
        if (literal_i[m] >= 0)
          check(count_i === 8'(literal_i[m]), $sformatf("pair %0d: count_i %0d, expected %0d", m, count_i, literal_i[m]));
        pairs++;
      end else begin
        check(valid === 1'b0, $sformatf("test clock %0d (%s): stray valid", n, clock_name(kind)));
      end

      // Start the tallies at each direct reading
      if (kind == RESET_CLOCK && position == 0 && !inverted) begin
        tally_direct = 0;
        tally        = 0;
      end else if (kind == RESET_CLOCK && position == 0) begin
        tally_direct = tally;
        tally        = 0;
      end

      if (n == drop_at)
        set_tm(1'b0);
      if (drop_at != Never && n == drop_at + 2)
        return;

      fall();
      case (kind)
        WAKE_CLOCK, RESET_CLOCK: begin
          check(dac === pattern_a(index, inverted) && fb_on === 1'b0 && up === 1'b0,
                $sformatf("test clock %0d (%s): dac %b fb_on %b up %b", n, clock_name(kind), dac, fb_on, up));
        end
        PHI1_CLOCK: begin
          check(dac === pattern_a(index, inverted) && fb_on === 1'b0 && up === cmp2,
                $sformatf("test clock %0d (phi1): dac %b fb_on %b up %b cmp2 %b", n, dac, fb_on, up, cmp2));
          up_phi1 = up;
          if (up === 1'b1)
            tally++;
        end
        PHI2_CLOCK: begin
          check(dac === pattern_b(index, inverted) && fb_on === 1'b1 && up === up_phi1,
                $sformatf("test clock %0d (phi2): dac %b fb_on %b up %b", n, dac, fb_on, up));
        end
        default: begin
          check(dac === 10'd0 && fb_on === 1'b0 && up === 1'b0,
                $sformatf("test clock %0d (idle): dac %b fb_on %b up %b", n, dac, fb_on, up));
        end
      endcase

      // Pull reset mid-clock and hold it over two rising edges
      if (n == reset_at) begin
        #3;
        rst_n = 1'b0;
        last_code = 10'd0;
        #1;
        check_reset_values("reset during the test");
        repeat (2) begin
          rise();
          check_reset_values("reset held");
        end
        fall();
        #3;
        rst_n = 1'b1;
        return;
      end
    end
  endtask

  task automatic run_test(input string name, input int drop_at, input int reset_at);
    build_weights();
    $display("self-test %s: vos %.4f LSB, second comparator offset %.4f LSB", name, vos, cmp_os);
    walk_test(drop_at, reset_at);
  endtask

  initial begin
    $display("controller testbench, clock 16 MHz");

    // Check the pattern helpers against the patterns written out
    check(pattern_a(9, 1'b0) === 10'b10_0000_0000 && pattern_b(9, 1'b0) === 10'b01_1111_1111 &&
          pattern_a(0, 1'b1) === 10'b11_1111_1110 && pattern_b(0, 1'b1) === 10'b11_1111_1111 &&
          pattern_a(4, 1'b1) === 10'b11_1110_1111 && pattern_b(4, 1'b1) === 10'b11_1111_0000,
          "pattern helpers");

    // Apply reset before the clock starts
    for (int i = 0; i < 10; i++)
      width[i] = 1.0;
    clear_literals();
    #1;
    rst_n = 1'b0;
    reset_seen = 1'b1;
    #1;
    check_reset_values("power-up reset");
    clock_on = 1'b1;
    repeat (3) rise();
    check_reset_values("reset with the clock running");
    fall();
    #3;
    rst_n = 1'b1;
    $display("reset released");

    // Convert, then abandon a frame at t = 12
    walk_conversion(1, 40 * 16 + 9);
    set_tm(1'b1);
    walk_conversion(slot_after, 2);
    $display("conversions: %0d codes checked", conversions);

    // Nominal widths with the corner cases, no offset
    width[9] = 1.0;
    width[8] = 5.0;
    width[7] = -5.0;
    width[6] = 0.0;
    width[5] = 0.5;
    width[4] = -1.25;
    width[3] = 2.0;
    width[2] = 3.5;
    width[1] = -3.75;
    width[0] = 1.0;
    vos      = 0.0;
    cmp_os   = 0.0;
    clear_literals();
    literal_d[9] = 80;
    literal_i[9] = 48;
    literal_d[8] = 127;
    literal_i[8] = 0;
    literal_d[7] = 0;
    literal_i[7] = 127;
    run_test("1 (+1 LSB width, clipped widths)", TestClocks + 20, Never);

    walk_conversion(0, 100 * 16 + 2);
    set_tm(1'b1);
    walk_conversion(slot_after, 2);
    $display("conversions: %0d codes checked", conversions);

    // Worst case with the direct reading clipped
    for (int i = 0; i < 9; i++)
      width[i] = dyadic(32, 96);
    width[9] = 147.0 / 64.0;
    vos      = 134.0 / 64.0;
    cmp_os   = 1.0 / 128.0;
    clear_literals();
    literal_d[9] = 128;
    run_test("2 (direct reading clipped)", TestClocks + 5, Never);

    walk_conversion(0, 50 * 16 + 7);
    set_tm(1'b1);
    walk_conversion(slot_after, 2);
    $display("conversions: %0d codes checked", conversions);

    // Worst case with the inverted reading clipped
    for (int i = 0; i < 9; i++)
      width[i] = dyadic(32, 96);
    width[9] = 147.0 / 64.0;
    vos      = -134.0 / 64.0;
    cmp_os   = -1.0 / 128.0;
    clear_literals();
    literal_i[9] = 0;
    run_test("3 (inverted reading clipped)", TestClocks + 5, Never);

    walk_conversion(0, 30 * 16);
    set_tm(1'b1);
    walk_conversion(slot_after, 2);

    // Drop tm in the middle of a reading
    for (int i = 0; i < 10; i++)
      width[i] = dyadic(-200, 200);
    vos    = dyadic(-64, 64);
    cmp_os = 0.0;
    clear_literals();
    run_test("4 (abandoned when tm falls)", 1500, Never);

    walk_conversion(0, 30 * 16 + 5);
    set_tm(1'b1);
    walk_conversion(slot_after, 2);

    // Reset in the middle of the test with tm held high
    for (int i = 0; i < 10; i++)
      width[i] = dyadic(-180, 180);
    vos    = dyadic(-48, 48);
    cmp_os = 0.0;
    clear_literals();
    run_test("5 (reset during the test)", Never, 2600);
    walk_conversion(1, 2);
    run_test("5 (after the reset)", TestClocks + 3, Never);

    walk_conversion(0, 300 * 16);
    $display("conversions: %0d codes checked, %0d count pairs checked", conversions, pairs);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_after_reset = %0d", unknown_after_reset);
    if (failures != 0 || unknown_after_reset != 0)
      $finish_and_return(1);
    $finish(0);
  end

endmodule
