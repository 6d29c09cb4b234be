// Real-number model of the Addquen comparator, in SI units (s, V).
`timescale 1s/1fs

// Every parameter defaults to a value that no real setting takes, so the
// model can stop at time 0 on one left unset.
`define ADDQUEN_UNSET (-1.0e300)
`define ADDQUEN_UNSET_SEED (-2147483647 - 1)

module addquen_model #(
  parameter real A_PRE = `ADDQUEN_UNSET,         // preamplifier gain
  parameter real GM_IN_OVER_G = `ADDQUEN_UNSET,  // core input pair gm over the load conductance g0
  parameter real T_F = `ADDQUEN_UNSET,           // tail ramp, +G to -G
  parameter real TAU0 = `ADDQUEN_UNSET,          // C/g0 of the core
  parameter real T_START = `ADDQUEN_UNSET,       // clock edge to ramp start (t_0)
  parameter real T_B = `ADDQUEN_UNSET,           // ramp start to STROBE, T_F at least
  parameter real T_L = `ADDQUEN_UNSET,           // STROBE to OUT, large input
  parameter real TAU_L = `ADDQUEN_UNSET,         // regeneration time constant of the sense stage
  parameter real V_L = `ADDQUEN_UNSET,           // core differential above which the sense stage is settled
  parameter real V_SWING = `ADDQUEN_UNSET,       // core differential swing, where A_s v clips
  parameter real OFFSET = `ADDQUEN_UNSET,        // input offset, the INP - INN where OUT flips
  parameter real NOISE = `ADDQUEN_UNSET,         // input-referred noise, rms
  parameter int  SEED = `ADDQUEN_UNSET_SEED,

  // light-load range, LL high: the preamp runs at an eighth of its current and
  // the ramp starts later, while the core, ramp and latch keep their timing
  parameter real A_PRE_LL = `ADDQUEN_UNSET,
  parameter real GM_IN_OVER_G_LL = `ADDQUEN_UNSET,
  parameter real T_START_LL = `ADDQUEN_UNSET,
  parameter real OFFSET_LL = `ADDQUEN_UNSET,
  parameter real NOISE_LL = `ADDQUEN_UNSET
) (
  input  logic CLK,
  input  logic LL,                     // light-load range
  input  real  VIN,                    // INP - INN
  output logic OUT
);
  localparam real PI = 3.14159265358979;

  // window gain for a constant input, gain of the ramp up to the strobe
  localparam real K_R = $sqrt(PI * T_F / TAU0);
  localparam real K_S = $exp((T_B - 0.75 * T_F) / TAU0);
  localparam real A_S = A_PRE * GM_IN_OVER_G * K_R * K_S;
  localparam real A_S_LL = A_PRE_LL * GM_IN_OVER_G_LL * K_R * K_S;

  // An exactly balanced input would take forever to resolve, so the core never
  // holds less than this; the delay then stays finite.
  localparam real V_FLOOR = 1.0e-12;

  int  seed = SEED;
  real v, held, delay;
  bit  checked_full = 0, checked_light = 0;

  function automatic real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  function automatic real decision_delay(real core, real start);
    if (core >= V_L)
      return start + T_B + T_L;
    return start + T_B + T_L + TAU_L * $ln(V_L / core);
  endfunction

  // the range's own parameters, checked at its first decision, so a bench
  // that runs one range needs only that range's set
  task automatic check_full();
    if (A_PRE == `ADDQUEN_UNSET) $fatal(1, "addquen_model: parameter A_PRE is not set");
    if (GM_IN_OVER_G == `ADDQUEN_UNSET) $fatal(1, "addquen_model: parameter GM_IN_OVER_G is not set");
    if (T_START == `ADDQUEN_UNSET) $fatal(1, "addquen_model: parameter T_START is not set");
    if (OFFSET == `ADDQUEN_UNSET) $fatal(1, "addquen_model: parameter OFFSET is not set");
    if (NOISE == `ADDQUEN_UNSET) $fatal(1, "addquen_model: parameter NOISE is not set");
    checked_full = 1;
  endtask

  task automatic check_light();
    if (A_PRE_LL == `ADDQUEN_UNSET) $fatal(1, "addquen_model: parameter A_PRE_LL is not set");
    if (GM_IN_OVER_G_LL == `ADDQUEN_UNSET) $fatal(1, "addquen_model: parameter GM_IN_OVER_G_LL is not set");
    if (T_START_LL == `ADDQUEN_UNSET) $fatal(1, "addquen_model: parameter T_START_LL is not set");
    if (OFFSET_LL == `ADDQUEN_UNSET) $fatal(1, "addquen_model: parameter OFFSET_LL is not set");
    if (NOISE_LL == `ADDQUEN_UNSET) $fatal(1, "addquen_model: parameter NOISE_LL is not set");
    checked_light = 1;
  endtask

  // the shared parameters set, and the strobe no earlier than the ramp's end
  initial begin
    if (T_F == `ADDQUEN_UNSET) $fatal(1, "addquen_model: parameter T_F is not set");
    if (TAU0 == `ADDQUEN_UNSET) $fatal(1, "addquen_model: parameter TAU0 is not set");
    if (T_B == `ADDQUEN_UNSET) $fatal(1, "addquen_model: parameter T_B is not set");
    if (T_L == `ADDQUEN_UNSET) $fatal(1, "addquen_model: parameter T_L is not set");
    if (TAU_L == `ADDQUEN_UNSET) $fatal(1, "addquen_model: parameter TAU_L is not set");
    if (V_L == `ADDQUEN_UNSET) $fatal(1, "addquen_model: parameter V_L is not set");
    if (V_SWING == `ADDQUEN_UNSET) $fatal(1, "addquen_model: parameter V_SWING is not set");
    if (SEED == `ADDQUEN_UNSET_SEED) $fatal(1, "addquen_model: parameter SEED is not set");
    if (T_B < T_F)
      $fatal(1, "addquen_model: T_B = %g s is less than T_F = %g s, the strobe comes before the ramp's end",
             T_B, T_F);
  end

  initial OUT = 1'b0;

  always @(posedge CLK) begin
    if (LL === 1'b1) begin
      if (!checked_light) check_light();
      v = VIN - OFFSET_LL + NOISE_LL * gaussian();
      held = A_S_LL * (v < 0.0 ? -v : v);
    end else if (LL === 1'b0) begin
      if (!checked_full) check_full();
      v = VIN - OFFSET + NOISE * gaussian();
      held = A_S * (v < 0.0 ? -v : v);
    end else
      $fatal(1, "addquen_model: LL is %b at a clock edge", LL);
    if (held > V_SWING) held = V_SWING;
    if (held < V_FLOOR) held = V_FLOOR;
    delay = decision_delay(held, LL ? T_START_LL : T_START);
    OUT <= #(delay) (v > 0.0);
  end
endmodule

`undef ADDQUEN_UNSET
`undef ADDQUEN_UNSET_SEED
