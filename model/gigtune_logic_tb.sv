// Self-checking testbench of the control logic inside the macro's model

`timescale 1ns / 1ps

module gigtune_logic_tb;

  localparam real Period = 31.25;
  localparam int HoldOffTicks = 9;
  localparam int SagTicks = 4000;
  localparam int Rounds = 60;

  logic       clk32 = 1'b0;
  logic       pd = 1'b0;
  real        vstore = 2.0;
  logic [2:0] en;
  logic       cmp;
  real        pout_dbm;
  real        det;
  real        istore;

  int seed = 20250;
  int failures;
  int unknown_after_reset;

  gigtune_model #(.SEED(7)) model (
      .clk32(clk32),
      .pd(pd),
      .vstore(vstore),
      .en(en),
      .cmp(cmp),
      .pout_dbm(pout_dbm),
      .det(det),
      .istore(istore)
  );

  gigtune_pcl_check check (
      .clk32(clk32),
      .pd(pd),
      .cmp(cmp),
      .en(en)
  );

  always #(Period / 2) clk32 = ~clk32;

  // seeded draws
  function automatic int draw(input int low, input int high);
    return $dist_uniform(seed, low, high);
  endfunction

  // a moment between edges, 1 ns clear of both rising edges
  function automatic real between_edges();
    return draw(1000, 30250) / 1000.0;
  endfunction

  task automatic run_ticks(input int ticks);
    repeat (ticks) @(posedge clk32);
  endtask

  // PD asserted some time after a rising edge and released some time after a later one, or in the same period
  task automatic power_down(input real assert_at, input int edges, input real release_at);
    @(posedge clk32);
    #(assert_at) pd = 1'b1;
    if (edges == 0) begin
      #(release_at - assert_at);
    end else begin
      repeat (edges) @(posedge clk32);
      #(release_at);
    end
    pd = 1'b0;
  endtask

  task automatic random_power_down;
    real assert_at;
    real release_at;
    int  edges;
    assert_at = between_edges();
    edges = draw(0, 3);
    release_at = between_edges();
    if (edges == 0) begin
      if (assert_at > 28.0) assert_at = 28.0;
      release_at = assert_at + draw(500, int'((30.25 - assert_at) * 1000)) / 1000.0;
    end
    power_down(assert_at, edges, release_at);
  endtask

  task automatic wake(input real volts, input int ticks);
    vstore = volts;
    random_power_down();
    run_ticks(ticks);
    $display("wake at %0.2f V: code %b, %0.2f dBm after %0d ticks", vstore, en, pout_dbm, ticks);
  endtask

  initial begin
    int phase;

    // first power-down, then wake-ups across the store
    #3.3 pd = 1'b1;
    #100.7 pd = 1'b0;
    run_ticks(40);
    wake(1.5, 60);
    wake(2.0, 60);
    wake(2.5, 60);

    // store sagging under a running loop
    wake(2.5, 40);
    for (int tick = 0; tick < SagTicks; tick++) begin
      @(posedge clk32);
      #5 vstore = 2.5 - 1.0 * (tick + 1) / SagTicks;
    end
    run_ticks(200);
    $display("after the sag to %0.2f V: code %b, %0.2f dBm", vstore, en, pout_dbm);

    // target out of reach
    wake(1.0, 60);

    // power-down in hold-off, mid-search and while holding
    for (int round = 0; round < Rounds; round++) begin
      vstore = 1.5 + draw(0, 1000) / 1000.0;
      random_power_down();
      phase = round % 3;
      case (phase)
        0: run_ticks(draw(0, HoldOffTicks - 1));
        1: run_ticks(HoldOffTicks + draw(0, 3));
        default: run_ticks(draw(40, 80));
      endcase
    end
    random_power_down();
    run_ticks(60);

    check.report(failures, unknown_after_reset);
    $display("failures = %0d", failures);
    $display("unknown_after_reset = %0d", unknown_after_reset);
    $finish;
  end

endmodule
