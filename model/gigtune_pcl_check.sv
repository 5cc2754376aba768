// Tick-by-tick reference of the control loop's code, with coverage of what it has judged

`timescale 1ns / 1ps

module gigtune_pcl_check #(
    parameter int  SyncTicks = 2,
    parameter int  HoldTicks = 7,
    parameter real CheckDelay = 1.0
) (
    input logic       clk32,
    input logic       pd,
    input logic       cmp,
    input logic [2:0] en
);

  int  mismatches = 0;
  int  unknowns = 0;
  bit  armed = 1'b0;
  int  ticks_since_release = 0;
  int  ticks_since_step = 1000;
  bit  blank_next = 1'b0;
  bit  last_below = 1'b0;
  int  power_downs = 0;
  real last_rise = -1.0;
  real last_pd_rise = -1.0;

  // coverage
  int  steps = 0;
  int  holds_above = 0;
  int  blanked_below = 0;
  int  saturated_below = 0;
  int  pd_in_holdoff = 0;
  int  pd_in_search = 0;
  int  pd_in_hold = 0;

  task automatic fail(input string what);
    mismatches++;
    $display("FAIL %0.2f ns: %s (en = %b, cmp = %b, pd = %b)", $realtime, what, en, cmp, pd);
  endtask

  // power-down at any moment
  always @(posedge pd) begin
    last_pd_rise = $realtime;
    if (armed) begin
      if (ticks_since_release <= SyncTicks + HoldTicks) pd_in_holdoff++;
      else if (en !== 3'b111 && (ticks_since_step <= 1 || last_below)) pd_in_search++;
      else pd_in_hold++;
    end
    armed = 1'b1;
    power_downs++;
    ticks_since_release = 0;
    ticks_since_step = 1000;
    blank_next = 1'b0;
    last_below = 1'b0;
    #0.01;
    if (en !== 3'b000) fail("PD did not clear the code at once");
  end

  // the code moves only on a rising edge or on PD
  always @(en) begin
    if (armed && pd === 1'b1 && en !== 3'b000) fail("code left 000 while PD is asserted");
    else if (armed && $realtime != last_rise && $realtime != last_pd_rise) fail("code changed between clock edges");
  end

  // unknown code once PD has been seen
  always @(en or posedge clk32 or negedge clk32 or pd) begin
    #0.01;
    if (armed && $isunknown(en)) begin
      unknowns++;
      fail("code unknown");
    end
  end

  // expected code after each rising edge
  always @(posedge clk32) begin
    logic [2:0] previous;
    logic [2:0] expected;
    logic       below;
    int         generation;
    string      rule;

    last_rise = $realtime;
    previous = en;
    below = cmp;
    generation = power_downs;

    if (pd === 1'b1) begin
      armed = 1'b1;
      if (en !== 3'b000) fail("code not 000 at a clock edge while PD is asserted");
    end else if (armed && !$isunknown(previous)) begin
      ticks_since_release++;
      rule = "";
      if (ticks_since_release <= SyncTicks + HoldTicks) begin
        expected = 3'b000;
        rule = $sformatf("hold-off, tick %0d after release", ticks_since_release);
      end else if (blank_next) begin
        expected = previous;
        rule = "blanked tick after a step";
        if (below === 1'b1) blanked_below++;
      end else if (below === 1'b1 && previous == 3'b111) begin
        expected = previous;
        rule = "saturated at 111";
        saturated_below++;
      end else if (below === 1'b1) begin
        expected = previous + 3'd1;
        rule = "step on a below decision";
        steps++;
      end else if (below === 1'b0) begin
        expected = previous;
        rule = "hold on an above decision";
        holds_above++;
      end else begin
        fail("comparator decision unknown at a deciding tick");
      end

      #(CheckDelay);
      if (power_downs == generation && rule != "") begin
        if (en !== expected) begin
          if (en < previous) fail($sformatf("code stepped down from %b (%s)", previous, rule));
          else fail($sformatf("code %b after %b, expected %b (%s)", en, previous, expected, rule));
        end
        blank_next = en > previous;
        ticks_since_step = en > previous ? 0 : ticks_since_step + 1;
        last_below = below === 1'b1;
      end
    end
  end

  // mismatches plus every class of event never seen
  task automatic report(output int failures, output int unknown_count);
    int missing;
    missing = 0;
    $display("covered step decisions: %0d", steps);
    $display("covered holds with cmp = 0: %0d", holds_above);
    $display("covered blanked ticks with cmp = 1: %0d", blanked_below);
    $display("covered ticks at 111 with cmp = 1: %0d", saturated_below);
    $display("covered PD in hold-off: %0d", pd_in_holdoff);
    $display("covered PD mid-search: %0d", pd_in_search);
    $display("covered PD while holding: %0d", pd_in_hold);
    if (steps == 0) begin missing++; $display("FAIL coverage: no step"); end
    if (holds_above == 0) begin missing++; $display("FAIL coverage: no hold with cmp = 0"); end
    if (blanked_below == 0) begin missing++; $display("FAIL coverage: no blanked tick with cmp = 1"); end
    if (saturated_below == 0) begin missing++; $display("FAIL coverage: no tick at 111 with cmp = 1"); end
    if (pd_in_holdoff == 0) begin missing++; $display("FAIL coverage: no PD in hold-off"); end
    if (pd_in_search == 0) begin missing++; $display("FAIL coverage: no PD mid-search"); end
    if (pd_in_hold == 0) begin missing++; $display("FAIL coverage: no PD while holding"); end
    failures = mismatches + missing;
    unknown_count = unknowns;
  endtask

endmodule
