// Model bench: the power table at one supply, then a full discharge burst of the store against the LDO patch

`timescale 1ns / 1ps

module gigtune_model_tb;

  localparam real Period = 31.25;
  localparam real WindowLow = 11.0;
  localparam real WindowHigh = 13.0;
  localparam real WindowCentre = 12.0;
  localparam int TraceTicks = 1024;

  // store
  parameter real STORE_F = 1e-3;
  parameter real STORE_ESR = 0.2;
  parameter real FULL = 2.5;
  parameter real EMPTY = 1.5;
  parameter real LDO_VOUT = 1.5;
  parameter int  SEED = 11;

  logic       clk32 = 1'b0;
  logic       pd = 1'b1;
  real        table_vdd;
  logic [2:0] table_code;
  real        table_w;

  real        gigtune_store = FULL;
  real        gigtune_pin = FULL;
  logic [2:0] en;
  logic       cmp;
  real        pout_dbm;
  real        det;
  real        istore;

  real        ldo_store = FULL;
  logic [2:0] ldo_code;
  real        ldo_dbm;
  real        ldo_current;

  gigtune_law table_law (
      .code(table_code),
      .vdd(table_vdd),
      .pout_w(table_w),
      .vpri(),
      .istore(),
      .det()
  );

  gigtune_model #(.SEED(SEED)) model (
      .clk32(clk32),
      .pd(pd),
      .vstore(gigtune_pin),
      .en(en),
      .cmp(cmp),
      .pout_dbm(pout_dbm),
      .det(det),
      .istore(istore)
  );

  gigtune_ldo_patch #(.VOUT(LDO_VOUT)) ldo (
      .code(ldo_code),
      .pd(pd),
      .vstore(ldo_store),
      .pout_dbm(ldo_dbm),
      .istore(ldo_current)
  );

  always #(Period / 2) clk32 = ~clk32;

  // power table at the supply that the bench asks for
  task automatic power_table;
    if (!$value$plusargs("vdd=%f", table_vdd)) $fatal(1, "no +vdd given");
    for (int code = 0; code < 8; code++) begin
      table_code = 3'(code);
      #1;
      $display("model_dbm %0d = %.6f", code, 10.0 * $log10(table_w / 1e-3));
    end
  endtask

  // The patch's fixed match is the code that comes nearest 12 dBm, the window's centre, at 1.5 V.
  task automatic fixed_match;
    real nearest;
    real level;
    table_vdd = LDO_VOUT;
    nearest = 1e9;
    for (int code = 0; code < 8; code++) begin
      table_code = 3'(code);
      #1;
      level = 10.0 * $log10(table_w / 1e-3);
      if ((level - WindowCentre) ** 2 < nearest) begin
        nearest = (level - WindowCentre) ** 2;
        ldo_code = 3'(code);
      end
    end
  endtask

  // burst
  real     joules;
  realtime gigtune_on;
  realtime gigtune_outside;
  realtime gigtune_end;
  realtime ldo_on;
  realtime ldo_end;
  int      steps;
  int      ticks;
  logic [2:0] last_code;
  bit      gigtune_done;
  bit      ldo_done;

  initial begin
    power_table();
    fixed_match();

    joules = 0.5 * STORE_F * (FULL * FULL - EMPTY * EMPTY);
    gigtune_on = 0.0;
    gigtune_outside = 0.0;
    ldo_on = 0.0;
    steps = 0;
    ticks = 0;
    gigtune_done = 1'b0;
    ldo_done = 1'b0;

    @(negedge clk32);
    pd = 1'b0;
    last_code = en;
    while (!(gigtune_done && ldo_done)) begin
      @(posedge clk32);
      #1;
      if (en !== last_code) steps++;
      last_code = en;
      if (ticks % TraceTicks == 0)
        $display("trace %.3f %.6f %0d %.4f %.6f %.6f %.4f %.6f", $realtime * 1e-3, gigtune_store, en, pout_dbm, istore,
                 ldo_store, ldo_dbm, ldo_current);
      ticks++;

      // each store falls by its current over one tick, and the macro's pin sits below it by the ESR drop
      if (!gigtune_done) begin
        if (pout_dbm >= WindowLow) gigtune_on += Period;
        if (pout_dbm < WindowLow || pout_dbm > WindowHigh) gigtune_outside += Period;
        gigtune_store -= istore * Period * 1e-9 / STORE_F;
        gigtune_pin = gigtune_store - istore * STORE_ESR;
        if (gigtune_store <= EMPTY) begin
          gigtune_done = 1'b1;
          gigtune_end = $realtime;
        end
      end
      if (!ldo_done) begin
        if (ldo_dbm >= WindowLow) ldo_on += Period;
        ldo_store -= ldo_current * Period * 1e-9 / STORE_F;
        if (ldo_store <= EMPTY) begin
          ldo_done = 1'b1;
          ldo_end = $realtime;
        end
      end
    end

    $display("burst_ms = %.6f", gigtune_end * 1e-6);
    $display("burst_outside_us = %.6f", gigtune_outside * 1e-3);
    $display("burst_steps = %0d", steps);
    $display("burst_final_code = %0d", en);
    $display("tx_s_per_j = %.6f", gigtune_on * 1e-9 / joules);
    $display("ldo_code = %0d", ldo_code);
    $display("ldo_dbm = %.6f", ldo_dbm);
    $display("ldo_burst_ms = %.6f", ldo_end * 1e-6);
    $display("ldo_tx_s_per_j = %.6f", ldo_on * 1e-9 / joules);
    $display("tx_ratio = %.6f", ldo_on > 0.0 ? gigtune_on / ldo_on : -1.0);
    $finish;
  end

endmodule
