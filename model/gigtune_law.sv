// Tuning law of the stage, bank and transformer: output power, primary swing and store current for a code and supply.
// The stage drives a fundamental of DRIVE x (4/pi) x VDD differentially through each side's series
// capacitance C(code) into the primary. Each segment's switch width goes with its capacitor, so the
// fixed segment conducts C_FIXED / TAU_FIXED and the enabled units their capacitance over TAU_UNIT,
// and the sum rises with the code. Parameters are fitted from open-loop tables of
// the transistors; the defaults come from such a fit of the typical extracted part.

`timescale 1ns / 1ps

module gigtune_law #(
    // transformer and antenna
    parameter real F0 = 2.45e9,
    parameter real L1 = 4.1e-9,
    parameter real R1 = 6.31,
    parameter real L2 = 4.4e-9,
    parameter real R2 = 6.77,
    parameter real K = 0.7,
    parameter real R_LOAD = 100.0,

    // stage and bank, a side
    parameter real C_FIXED = 1.223e-12,
    parameter real C_BIT0 = 0.125e-12,
    parameter real C_BIT1 = 0.247e-12,
    parameter real C_BIT2 = 0.488e-12,
    parameter real TAU_FIXED = 19.0e-12,
    parameter real TAU_UNIT = 8.0e-12,
    parameter real TAU_SLOPE = 0.39,
    parameter real DRIVE = 1.0,

    // store current: the segments' switched capacitance, the chain at code 000 and its growth with the units
    parameter real C_SWITCHED = 2.05,
    parameter real I_CHAIN = 44.1e-3,
    parameter real I_CHAIN_PER_F = 4.78e10,
    parameter real I_AUX = 0.3e-3,

    // detector, and the replica's REF at the untrimmed IREF
    parameter real DET_ZERO = 0.178,
    parameter real DET_GAIN = 0.110,
    parameter real DET_SUPPLY = 0.030,
    parameter real REF_ZERO = 0.40,
    parameter real REF_SUPPLY = 0.030
) (
    input  logic [2:0] code,
    input  real        vdd,
    output real        pout_w,
    output real        vpri,
    output real        istore,
    output real        det
);

  localparam real Pi = 3.141592653589793;
  localparam real Omega = 2.0 * Pi * F0;
  localparam real ReferenceVdd = 2.0;

  // primary impedance with the secondary reflected
  localparam real OmegaM = Omega * K * $sqrt(L1 * L2);
  localparam real SecondaryR = R2 + R_LOAD;
  localparam real SecondaryX = Omega * L2;
  localparam real SecondaryMag2 = SecondaryR * SecondaryR + SecondaryX * SecondaryX;
  localparam real ReflectedR = OmegaM * OmegaM * SecondaryR / SecondaryMag2;
  localparam real PrimaryR = R1 + ReflectedR;
  localparam real PrimaryX = Omega * L1 - OmegaM * OmegaM * SecondaryX / SecondaryMag2;
  localparam real LoadShare = ReflectedR * R_LOAD / SecondaryR;

  // primary swing for a power at the load, the same at any code and supply
  function automatic real swing(input real power_w);
    return $sqrt(2.0 * power_w / LoadShare) * $sqrt(PrimaryR * PrimaryR + PrimaryX * PrimaryX);
  endfunction

  function automatic real detector(input real power_w, input real supply);
    return DET_ZERO + DET_GAIN * swing(power_w) + DET_SUPPLY * (supply - ReferenceVdd);
  endfunction

  // The replica follower moves with the store as the detector's followers do.
  function automatic real reference(input real supply);
    return REF_ZERO + REF_SUPPLY * (supply - ReferenceVdd);
  endfunction

  real capacitance;
  real stage_r;
  real loop_r;
  real loop_x;
  real current;
  real fundamental;

  always @* begin
    capacitance = C_FIXED + ((code & 3'b001) != 0 ? C_BIT0 : 0.0) + ((code & 3'b010) != 0 ? C_BIT1 : 0.0)
                + ((code & 3'b100) != 0 ? C_BIT2 : 0.0);
    stage_r = (1.0 + TAU_SLOPE * (vdd - ReferenceVdd)) / (C_FIXED / TAU_FIXED + (capacitance - C_FIXED) / TAU_UNIT);

    // series loop: both sides' switches and capacitors with the primary
    loop_r = 2.0 * stage_r + PrimaryR;
    loop_x = PrimaryX - 2.0 / (Omega * capacitance);
    fundamental = DRIVE * 4.0 / Pi * vdd;
    current = fundamental / $sqrt(loop_r * loop_r + loop_x * loop_x);

    pout_w = 0.5 * current * current * LoadShare;
    vpri = current * $sqrt(PrimaryR * PrimaryR + PrimaryX * PrimaryX);

    // The stage takes the fundamental's power and hard-switches its segments' drain capacitance,
    // and the rail's chain current is drawn from the store through the patch's regulator.
    istore = 0.5 * current * current * loop_r / vdd + C_SWITCHED * capacitance * vdd * F0
           + I_CHAIN + I_CHAIN_PER_F * (capacitance - C_FIXED) + I_AUX;

    det = detector(pout_w, vdd);
  end

endmodule
