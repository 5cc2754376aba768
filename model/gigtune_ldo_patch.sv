// The patch's present transmitter: an LDO to 1.5 V from the store ahead of the same stage with a fixed match.
// The LDO is ideal (no dropout, no ground current), which favours it, and passes the stage's own
// store current. Below 1.5 V the stage runs from the store itself.

`timescale 1ns / 1ps

module gigtune_ldo_patch #(
    parameter real VOUT = 1.5
) (
    input  logic [2:0] code,
    input  logic       pd,
    input  real        vstore,
    output real        pout_dbm,
    output real        istore
);

  localparam real NoOutputDbm = -99.0;

  real vdd;
  real pout_w;
  real supply_current;

  assign vdd = vstore < VOUT ? vstore : VOUT;

  gigtune_law law (
      .code(code),
      .vdd(vdd),
      .pout_w(pout_w),
      .vpri(),
      .istore(supply_current),
      .det()
  );

  always @* begin
    pout_dbm = pd ? NoOutputDbm : 10.0 * $log10(pout_w / 1e-3);
    istore = pd ? 0.0 : supply_current;
  end

endmodule
