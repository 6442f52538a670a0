// Reset test of the calibration sequencer: no output may be unknown once rst_n has been asserted.
`timescale 1ns / 1ps
module kerquad_sar_reset;

  localparam real PERIOD = 100.0;
  localparam int TIMEOUT = 1000;  // cycles allowed for the calibration after reset
  localparam int OUTPUTS = 11;

  logic       clk = 1'b0;
  logic       run_clock = 1'b0;
  logic       rst_n = 1'b1;
  logic       en = 1'bx;
  logic       bias_ok = 1'bx;
  logic       decision = 1'bx;
  logic [5:0] trim, xtrim;
  logic       trim_half, xtrim_half, core_en, cal, swap, strobe, ref_pos, ref_neg, ready;

  kerquad_sar dut (.*);

  always #(PERIOD / 2) if (run_clock) clk = ~clk;

  // UNKNOWN OUTPUTS
  string names[OUTPUTS] = '{"trim", "trim_half", "xtrim", "xtrim_half", "core_en", "cal", "swap", "strobe",
                            "ref_pos", "ref_neg", "ready"};
  logic  unknown[OUTPUTS];

  task automatic check(input string when);
    logic now[OUTPUTS];
    now = '{$isunknown(trim), $isunknown(trim_half), $isunknown(xtrim), $isunknown(xtrim_half), $isunknown(core_en),
            $isunknown(cal), $isunknown(swap), $isunknown(strobe), $isunknown(ref_pos), $isunknown(ref_neg),
            $isunknown(ready)};
    for (int index = 0; index < OUTPUTS; index++)
      if (now[index] && !unknown[index]) begin
        unknown[index] = 1'b1;
        $display("UNKNOWN %s %s", names[index], when);
      end
  endtask

  // the comparator, a fixed threshold at mid code
  always @(posedge strobe) begin
    #20;
    decision = (ref_pos || ref_neg ? xtrim < 6'd29 : trim > 6'd34) ^ swap;
  end

  initial begin
    int waited, count;
    foreach (unknown[index]) unknown[index] = 1'b0;

    // reset with the clock stopped and every input unknown
    #10 rst_n = 1'b0;
    #10 check("with rst_n low before the first clock edge");

    // reset held over clock edges, inputs still unknown
    run_clock = 1'b1;
    repeat (4) begin
      @(negedge clk);
      check("with rst_n low and the clock running");
    end

    // released, waiting for en and bias_ok
    en = 1'b0;
    bias_ok = 1'b0;
    decision = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (10) begin
      @(negedge clk);
      check("after reset with en and bias_ok low");
    end

    // one whole calibration and a while after ready
    en = 1'b1;
    bias_ok = 1'b1;
    waited = 0;
    while (ready !== 1'b1 && waited < TIMEOUT) begin
      @(negedge clk);
      check("during the calibration after reset");
      waited++;
    end
    if (waited >= TIMEOUT) begin
      $display("no ready in %0d cycles after reset", TIMEOUT);
      $finish;
    end
    repeat (10) begin
      @(negedge clk);
      check("after ready");
    end

    count = 0;
    foreach (unknown[index]) count += unknown[index];
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
