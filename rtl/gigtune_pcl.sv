// Power-control loop of the gigtune tuning bank.
// PD clears the code at once and is released through a two-flop synchroniser. The code then
// stays at 000 for seven ticks while the bias cell and the detector start, and afterwards steps
// up by one on a rising CLK32 edge whenever the comparator reports the detector below the
// reference. The tick after each step is blanked, so every decision reads a detector that has
// had 47 ns to settle, and a held code is still checked on every tick. The code never steps
// down and saturates at 111.

`timescale 1ns / 1ps

module gigtune_pcl (
    input  logic       clk32,
    input  logic       pd,
    input  logic       cmp,
    output logic [2:0] en
);

  localparam int unsigned HoldTicks = 7;

  logic [1:0] release_sync;
  logic [3:0] hold_count;
  logic       running;
  logic       holding;
  logic       blank;
  logic       step;

  // reset synchroniser
  always_ff @(posedge clk32 or posedge pd) begin
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};
  end

  assign running = release_sync[1];
  assign holding = hold_count != 4'(HoldTicks);
  assign step    = running && !holding && !blank && cmp && en != 3'b111;

  // hold-off counter
  always_ff @(posedge clk32 or posedge pd) begin
    if (pd)                      hold_count <= '0;
    else if (running && holding) hold_count <= hold_count + 4'd1;
  end

  // code search, up only, with a blanked tick after each step
  always_ff @(posedge clk32 or posedge pd) begin
    if (pd) begin
      en    <= 3'b000;
      blank <= 1'b0;
    end else begin
      blank <= step;
      if (step) en <= en + 3'd1;
    end
  end

endmodule
