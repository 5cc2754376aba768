// Self-checking testbench of gigtune_pcl

`timescale 1ns / 1ps

module gigtune_pcl_tb;

  localparam real Period = 31.25;
  localparam int SyncTicks = 2;
  localparam int HoldTicks = 7;
  localparam logic [23:0] Pattern = 24'b1001_0001_0100_0011_0000_1000;

  logic       clk32 = 1'b0;
  logic       pd = 1'b0;
  logic       cmp = 1'b0;
  logic [2:0] en;

  int failures = 0;
  int unknown_after_reset = 0;
  bit reset_seen = 1'b0;
  int edges_since_release = 0;
  int steps_seen = 0;
  int blanks_seen = 0;
  bit stepped_last = 1'b0;

  gigtune_pcl dut (
      .clk32(clk32),
      .pd(pd),
      .cmp(cmp),
      .en(en)
  );

  always #(Period / 2) clk32 = ~clk32;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0.2f ns: %s (en = %b)", $realtime, what, en);
  endtask

  // unknown outputs once reset has been applied
  always @(en or posedge clk32 or negedge clk32) begin
    #0.01;
    if (reset_seen && $isunknown(en)) begin
      unknown_after_reset++;
      $display("UNKNOWN %0.2f ns: en = %b", $realtime, en);
    end
  end

  // reference behaviour at each rising edge
  always @(posedge clk32) begin
    logic [2:0] code_before;
    logic       cmp_at_edge;
    bit         in_reset;
    code_before   = en;
    cmp_at_edge    = cmp;
    in_reset = pd;
    if (!in_reset) edges_since_release++;
    #1;
    if (in_reset || !reset_seen) begin
      if (reset_seen && en !== 3'b000) fail("code not 000 in power-down");
      stepped_last = 1'b0;
    end else if (edges_since_release <= SyncTicks + HoldTicks) begin
      if (en !== 3'b000) fail($sformatf("code left 000 in hold-off, edge %0d", edges_since_release));
      stepped_last = 1'b0;
    end else begin
      if (en < code_before) fail("code stepped down");
      if (code_before == 3'b111 && en !== 3'b111) fail("code wrapped past 111");
      if (stepped_last) begin
        if (en !== code_before) fail("code moved on the blanked tick after a step");
        if (cmp_at_edge) blanks_seen++;
      end else begin
        if (cmp_at_edge && code_before != 3'b111 && en !== code_before + 3'd1) fail("no step while cmp = 1");
        if (!cmp_at_edge && en !== code_before) fail("code moved while cmp = 0");
      end
      if ({1'b0, en} > {1'b0, code_before} + 4'd1) fail("code stepped by more than one");
      stepped_last = {1'b0, en} == {1'b0, code_before} + 4'd1;
      if (stepped_last) steps_seen++;
    end
  end

  // pd asserted between edges must clear the code at once
  task automatic power_down_now;
    pd = 1'b1;
    #0.1;
    if (en !== 3'b000) fail("pd did not clear the code at once");
    reset_seen = 1'b1;
    edges_since_release = 0;
  endtask

  task automatic release_pd;
    pd = 1'b0;
    edges_since_release = 0;
  endtask

  // cmp changes on the falling edge, as the comparator does
  task automatic cmp_for(input int ticks, input logic value);
    repeat (ticks) begin
      @(negedge clk32);
      #2 cmp = value;
    end
  endtask

  initial begin
    #3.3 power_down_now();
    #100.7 release_pd();

    // cmp high all the time: hold-off, then 000 to 111 at one step every second tick, and saturation
    cmp_for(SyncTicks + HoldTicks + 12, 1'b1);
    if (en !== 3'b110) fail("not at 110 after six steps and their blanked ticks");
    cmp_for(4, 1'b1);
    if (en !== 3'b111) fail("did not reach 111");

    // power-down in mid-cycle, then a mixed pattern
    #7.9 power_down_now();
    #45 release_pd();
    cmp_for(SyncTicks + HoldTicks, 1'b1);
    cmp_for(3, 1'b0);
    cmp_for(2, 1'b1);
    cmp_for(4, 1'b0);
    cmp_for(1, 1'b1);
    cmp_for(2, 1'b0);
    for (int i = 0; i < 24; i++) cmp_for(1, Pattern[i]);
    cmp_for(2, 1'b0);

    // power-down during the hold-off
    #11.2 power_down_now();
    #20 release_pd();
    cmp_for(6, 1'b1);
    #3 power_down_now();
    #40 release_pd();
    cmp_for(SyncTicks + HoldTicks + 3, 1'b1);
    cmp_for(2, 1'b0);

    if (steps_seen < 10) fail($sformatf("only %0d steps checked", steps_seen));
    if (blanks_seen < 5) fail($sformatf("only %0d blanked ticks with cmp = 1 checked", blanks_seen));
    $display("steps checked = %0d", steps_seen);
    $display("blanked ticks checked = %0d", blanks_seen);
    $display("failures = %0d", failures);
    $display("unknown_after_reset = %0d", unknown_after_reset);
    if (failures > 0 || unknown_after_reset > 0) $fatal(1, "gigtune_pcl testbench failed");
    $finish;
  end

endmodule
