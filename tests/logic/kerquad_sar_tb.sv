// Self-checking bench of the calibration sequencer around a behavioural comparator and trim DACs.
`timescale 1ns / 1ps
module kerquad_sar_tb;

  localparam real PERIOD = 100.0;
  localparam int TIMEOUT = 1000;    // cycles allowed for one calibration
  localparam int DROP_LATENCY = 3;  // edges from a sampled en or bias_ok drop to ready low
  localparam int SHOWN = 20;        // failure lines printed

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       bias_ok = 1'b0;
  logic       decision = 1'b0;
  logic [5:0] trim, xtrim;
  logic       trim_half, xtrim_half, core_en, cal, swap, strobe, ref_pos, ref_neg, ready;

  kerquad_sar dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // FAILURE COUNT
  int    failures = 0;
  string case_name = "setup";

  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN) $display("FAIL %s: %s", case_name, message);
  endtask

  // BEHAVIOURAL COMPARATOR AND DACS
  // Levels are in offset trim steps. The offset trim raises the output, the x trim lowers it at
  // +Yref and raises it at -Yref, and the comparator's offset is referred to its straight inputs.
  real offset_crossing = 31.5;
  real x_crossing = 31.5;
  real comparator_offset = 0.0;
  real x_step = 0.8;

  function automatic real output_level();
    real residual, x_offset;
    residual = trim + 0.5 * trim_half - offset_crossing;
    x_offset = x_step * (xtrim + 0.5 * xtrim_half - x_crossing);
    if (ref_pos) return residual - x_offset;
    if (ref_neg) return residual + x_offset;
    return residual;
  endfunction

  // The latch decides 20 ns after the strobe and holds its decision until the next strobe.
  always @(posedge strobe) begin
    #20;
    decision = (swap ? -output_level() : output_level()) > comparator_offset;
  end

  // SEARCH ORDER
  localparam int STRAIGHT = 0, EXCHANGED = 1, X_POSITIVE = 2, X_NEGATIVE = 3;

  function automatic int phase_of(input logic exchanged, input logic positive, input logic negative);
    if ({exchanged, positive, negative} == 3'b100) return EXCHANGED;
    if ({exchanged, positive, negative} == 3'b010) return X_POSITIVE;
    if ({exchanged, positive, negative} == 3'b001) return X_NEGATIVE;
    if ({exchanged, positive, negative} == 3'b000) return STRAIGHT;
    return -1;
  endfunction

  function automatic logic kept(input int phase, input logic level);
    return phase == EXCHANGED || phase == X_POSITIVE ? level : !level;
  endfunction

  // EXPECTED READY DELAY
  // Edges from the first one that samples en and bias_ok both high to the one that raises ready:
  // the synchroniser's second stage and IDLE, WAKE, four searches of six trials, the exchange,
  // the two reference turns, the two averages, RELEASE and ready's own register.
  int ready_cycles;
  initial
    ready_cycles = 2 + dut.WAKE + 12 * (dut.SETTLE + 1) + 12 * (dut.XSETTLE + 1) + dut.SETTLE
        + 2 * dut.XSETTLE + 2 + dut.RELEASE + 1;

  // MONITOR
  // Inputs change at the falling edge, so at a rising edge the bench reads what the SAR reads.
  int   cycle = 0;
  int   start = -1;     // edge that first sampled en and bias_ok high
  int   drop = -1;      // edge that first sampled en or bias_ok low
  int   rise = -1;      // edge that raised ready
  logic ready_wrong = 1'b0;
  logic armed = 1'b0;   // a reset has been applied
  int   trials = 0;
  logic [5:0] trial_code[24];
  logic       trial_level[24];
  int         trial_phase[24];
  logic [6:0] trial_offset[24];  // applied offset trim in half steps during the trial

  always @(posedge clk) begin
    logic should_be_high, settled;
    cycle++;

    if (!rst_n || !en || !bias_ok) begin
      if (start >= 0 && rst_n) drop = cycle;
      start = -1;
    end else if (start < 0) begin
      start  = cycle;
      trials = 0;
      rise   = -1;
    end

    settled = drop < 0 || cycle - 1 >= drop + DROP_LATENCY;
    should_be_high = start >= 0 && cycle - 1 - start >= ready_cycles;
    if (armed && settled && ready !== should_be_high && !ready_wrong) begin
      ready_wrong = 1'b1;
      fail($sformatf("ready is %b at edge %0d, %0d edges after the start", ready, cycle - 1,
                     start < 0 ? -1 : cycle - 1 - start));
    end
    if (ready && rise < 0 && start >= 0) rise = cycle - 1;

    if (strobe && start >= 0 && settled) begin
      if (trials < 24) begin
        trial_phase[trials]  = phase_of(swap, ref_pos, ref_neg);
        trial_code[trials]   = trial_phase[trials] >= X_POSITIVE ? xtrim : trim;
        trial_level[trials]  = decision;
        trial_offset[trials] = {trim, trim_half};
        if (trial_phase[trials] < 0) fail($sformatf("swap, ref_pos and ref_neg at %b%b%b in a strobe", swap, ref_pos, ref_neg));
        if (trim_half && trial_phase[trials] <= EXCHANGED) fail("trim_half high in an offset search");
        if (xtrim_half) fail("xtrim_half high in a search");
        if (!cal || !core_en) fail("cal or core_en low at a strobe");
      end
      trials++;
    end
  end

  // SEARCH CHECKS
  function automatic int landing(input real crossing);
    real below;
    below = $floor(crossing);
    if (below < 0.0) return 0;
    if (below > 63.0) return 63;
    return int'(below);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  task automatic check_crossing(input real crossing);
    if (magnitude(crossing - $floor(crossing + 0.5)) < 1e-6)
      fail($sformatf("crossing %f sits on a code, so the case is ambiguous", crossing));
  endtask

  task automatic check_search(input int search, input int expected_phase, input real crossing, output int result);
    int         first;
    logic [5:0] code, next;
    first = 6 * search;
    result = -1;
    for (int bit_index = 5; bit_index >= 0; bit_index--) begin
      int trial = first + 5 - bit_index;
      if (trial_phase[trial] != expected_phase) begin
        fail($sformatf("trial %0d is in search %0d, expected %0d", trial, trial_phase[trial], expected_phase));
        return;
      end
      code = trial == first ? 6'd32 : next;
      if (trial_code[trial] !== code) begin
        fail($sformatf("search %0d trial %0d tries code %0d, expected %0d", search, 5 - bit_index, trial_code[trial], code));
        return;
      end
      next = kept(expected_phase, trial_level[trial]) ? code : code & ~(6'd1 << bit_index);
      if (bit_index > 0) next = next | (6'd1 << (bit_index - 1));
    end
    result = next;
    check_crossing(crossing);
    if (result != landing(crossing))
      fail($sformatf("search %0d lands on %0d, its crossing is %f", search, result, crossing));
  endtask

  function automatic logic within_range(input real crossing);
    return crossing >= 0.0 && crossing < 64.0;
  endfunction

  // A search whose crossing lies outside the codes clips, and the mean moves with it.
  task automatic check_pair(input string trim_name, input int first, input int second, input logic [5:0] code,
                            input logic half, input real crossing, input logic clipped);
    int  sum;
    real applied;
    if (first < 0 || second < 0) return;
    sum = first + second + 1;
    if (code !== 6'(sum >> 1) || half !== sum[0])
      fail($sformatf("%s is %0d + %b/2 after searches %0d and %0d, expected %0d + %0d/2", trim_name, code, half,
                     first, second, sum >> 1, sum & 1));
    applied = code + 0.5 * half;
    if (!clipped && magnitude(applied - crossing) > 0.5)
      fail($sformatf("%s applies %f, more than half a step from %f", trim_name, applied, crossing));
  endtask

  // Wait for ready, then judge the four searches, the applied trims and the delay.
  task automatic check_calibration();
    int  searches[4];
    real residual, crossing_straight, crossing_exchanged, crossing_positive, crossing_negative;
    int  waited;

    waited = 0;
    while (!(ready === 1'b1 && rise >= 0) && waited < TIMEOUT) begin
      @(negedge clk);
      waited++;
    end
    if (waited >= TIMEOUT) begin
      fail($sformatf("no ready in %0d cycles", TIMEOUT));
      return;
    end
    repeat (3) @(negedge clk);

    if (rise - start != ready_cycles)
      fail($sformatf("ready rose %0d edges after the start, expected %0d", rise - start, ready_cycles));
    if (trials != 24) begin
      fail($sformatf("%0d strobes, expected 24", trials));
      return;
    end

    crossing_straight  = offset_crossing + comparator_offset;
    crossing_exchanged = offset_crossing - comparator_offset;
    check_search(0, STRAIGHT, crossing_straight, searches[0]);
    check_search(1, EXCHANGED, crossing_exchanged, searches[1]);
    check_pair("trim", searches[0], searches[1], trim, trim_half, offset_crossing,
               !within_range(crossing_straight) || !within_range(crossing_exchanged));

    residual = trim + 0.5 * trim_half - offset_crossing;
    for (int trial = 12; trial < 24; trial++)
      if (trial_offset[trial] !== {trim, trim_half}) fail("the offset trim moved during the x searches");
    crossing_positive = x_crossing + (residual - comparator_offset) / x_step;
    crossing_negative = x_crossing + (comparator_offset - residual) / x_step;
    check_search(2, X_POSITIVE, crossing_positive, searches[2]);
    check_search(3, X_NEGATIVE, crossing_negative, searches[3]);
    check_pair("xtrim", searches[2], searches[3], xtrim, xtrim_half, x_crossing,
               !within_range(crossing_positive) || !within_range(crossing_negative));

    $display("%s: searches %0d %0d %0d %0d, trim %0d + %0d/2, xtrim %0d + %0d/2, ready after %0d cycles", case_name,
             searches[0], searches[1], searches[2], searches[3], trim, trim_half, xtrim, xtrim_half, rise - start);
    if (cal !== 1'b0 || swap !== 1'b0 || ref_pos !== 1'b0 || ref_neg !== 1'b0 || core_en !== 1'b1)
      fail($sformatf("after ready cal %b swap %b ref_pos %b ref_neg %b core_en %b", cal, swap, ref_pos, ref_neg, core_en));
  endtask

  // The outputs the SAR holds while it waits or restarts.
  task automatic check_idle(input string when);
    if (ready !== 1'b0 || core_en !== 1'b0 || cal !== 1'b1 || swap !== 1'b0 || strobe !== 1'b0 || ref_pos !== 1'b0
        || ref_neg !== 1'b0 || trim !== 6'd32 || xtrim !== 6'd32 || trim_half !== 1'b0 || xtrim_half !== 1'b0)
      fail($sformatf("%s: ready %b core_en %b cal %b swap %b strobe %b ref %b%b trim %0d+%b/2 xtrim %0d+%b/2", when,
                     ready, core_en, cal, swap, strobe, ref_pos, ref_neg, trim, trim_half, xtrim, xtrim_half));
  endtask

  // STIMULUS
  task automatic new_case(input string name, input real offset_at, input real x_at, input real comparator);
    case_name         = name;
    offset_crossing   = offset_at;
    x_crossing        = x_at;
    comparator_offset = comparator;
    ready_wrong       = 1'b0;
  endtask

  task automatic reset_all();
    @(negedge clk);
    rst_n   = 1'b0;
    armed   = 1'b1;
    en      = 1'b0;
    bias_ok = 1'b0;
    drop    = -1;
    trials  = 0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
  endtask

  task automatic wait_for_trial(input int count);
    int waited;
    waited = 0;
    while (trials < count && waited < TIMEOUT) begin
      @(negedge clk);
      waited++;
    end
    if (trials < count) fail($sformatf("no trial %0d in %0d cycles", count, TIMEOUT));
  endtask

  real crossings[6] = '{0.3, 17.5, 31.2, 31.8, 45.9, 62.7};
  real comparator_offsets[6] = '{0.37, 1.61, 2.45, 0.83, 4.2, 3.1};

  initial begin
    #1;
    if (dut.OK_HOLD > dut.WAKE) fail("OK_HOLD exceeds WAKE, so the ready delay depends on the order of en and bias_ok");

    // crossings at fractional codes, comparator offsets of both signs, bias_ok held before en
    for (int index = 0; index < 12; index++) begin
      real sign;
      sign = index % 2 ? -1.0 : 1.0;
      new_case($sformatf("crossing %.1f, comparator %.2f", crossings[index / 2], sign * comparator_offsets[index / 2]),
               crossings[index / 2], crossings[(index / 2 + 3) % 6], sign * comparator_offsets[index / 2]);
      reset_all();
      bias_ok = 1'b1;
      repeat (12) @(negedge clk);
      en = 1'b1;
      check_calibration();
    end

    // en raised before bias_ok
    new_case("en before bias_ok", 40.6, 22.3, -1.27);
    reset_all();
    en = 1'b1;
    repeat (40) @(negedge clk);
    check_idle("en alone");
    if (trials != 0) fail("strobes without bias_ok");
    bias_ok = 1'b1;
    check_calibration();

    // bias_ok lost for five cycles in the exchanged search
    new_case("bias_ok drop in the exchanged search", 12.4, 50.6, 1.93);
    reset_all();
    bias_ok = 1'b1;
    en = 1'b1;
    wait_for_trial(8);
    bias_ok = 1'b0;
    repeat (5) @(negedge clk);
    check_idle("bias_ok low");
    bias_ok = 1'b1;
    check_calibration();

    // bias_ok lost for one cycle in the x search at +Yref
    new_case("bias_ok glitch at +Yref", 26.7, 8.2, -2.66);
    reset_all();
    bias_ok = 1'b1;
    en = 1'b1;
    wait_for_trial(15);
    bias_ok = 1'b0;
    @(negedge clk);
    bias_ok = 1'b1;
    check_calibration();

    // en dropped in the x search at -Yref
    new_case("en drop at -Yref", 36.2, 41.4, 0.58);
    reset_all();
    bias_ok = 1'b1;
    en = 1'b1;
    wait_for_trial(21);
    en = 1'b0;
    repeat (6) @(negedge clk);
    check_idle("en low");
    en = 1'b1;
    check_calibration();

    // reset asserted in the straight search
    new_case("rst_n in the straight search", 20.8, 33.7, -0.94);
    reset_all();
    bias_ok = 1'b1;
    en = 1'b1;
    wait_for_trial(3);
    #(PERIOD / 4);
    rst_n = 1'b0;
    #1;
    check_idle("rst_n low");
    @(negedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    check_calibration();

    // a second calibration after ready, with the crossings moved
    new_case("recalibration", 9.6, 57.3, 3.52);
    en = 1'b0;
    repeat (6) @(negedge clk);
    check_idle("en low after ready");
    en = 1'b1;
    check_calibration();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
