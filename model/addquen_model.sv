// Real-number model of the Addquen comparator, in SI units (s, V).
`timescale 1s/1fs

module addquen_model #(
  parameter real A_PRE = 3.0,          // preamplifier gain
  parameter real GM_IN_OVER_G = 1.0,   // core input pair gm over the load conductance g0
  parameter real T_F = 1.0e-9,         // tail ramp, +G to -G
  parameter real TAU0 = 0.1e-9,        // C/g0 of the core
  parameter real T_START = 0.3e-9,     // clock edge to ramp start (t_0)
  parameter real T_B = 1.1e-9,         // ramp start to STROBE
  parameter real T_L = 0.4e-9,         // STROBE to OUT, large input
  parameter real TAU_L = 0.1e-9,       // regeneration time constant of the sense stage
  parameter real V_L = 0.1,            // core differential above which the sense stage is settled
  parameter real V_SWING = 0.5,        // core differential swing, where A_s v clips
  parameter real OFFSET = 0.0,         // input offset, the INP - INN where OUT flips
  parameter real NOISE = 0.0,          // input-referred noise, rms
  parameter int  SEED = 1
) (
  input  logic CLK,
  input  real  VIN,                    // INP - INN
  output logic OUT
);
  localparam real PI = 3.14159265358979;

  // window gain for a constant input, gain of the ramp up to the strobe
  localparam real K_R = $sqrt(PI * T_F / TAU0);
  localparam real K_S = $exp((T_B - 0.75 * T_F) / TAU0);
  localparam real A_S = A_PRE * GM_IN_OVER_G * K_R * K_S;

  // An exactly balanced input would take forever to resolve, so the core never
  // holds less than this; the delay then stays finite.
  localparam real V_FLOOR = 1.0e-12;

  int  seed = SEED;
  real v, held, delay;

  function automatic real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  function automatic real decision_delay(real core);
    if (core >= V_L)
      return T_START + T_B + T_L;
    return T_START + T_B + T_L + TAU_L * $ln(V_L / core);
  endfunction

  initial OUT = 1'b0;

  always @(posedge CLK) begin
    v = VIN - OFFSET + NOISE * gaussian();
    held = A_S * (v < 0.0 ? -v : v);
    if (held > V_SWING) held = V_SWING;
    if (held < V_FLOOR) held = V_FLOOR;
    delay = decision_delay(held);
    OUT <= #(delay) (v > 0.0);
  end
endmodule
