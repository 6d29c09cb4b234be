// Decision delay of the model, INP - INN alternating in sign every cycle.
`timescale 1s/1fs

module addquen_delay_tb;
  parameter real A_PRE = 3.0;
  parameter real GM_IN_OVER_G = 1.0;
  parameter real T_F = 1.0e-9;
  parameter real TAU0 = 0.1e-9;
  parameter real T_START = 0.3e-9;
  parameter real T_B = 1.1e-9;
  parameter real T_L = 0.4e-9;
  parameter real TAU_L = 0.1e-9;
  parameter real V_L = 0.1;
  parameter real V_SWING = 0.5;
  parameter real OFFSET = 0.0;
  parameter real NOISE = 0.0;
  parameter int  SEED = 1;
  parameter real OVERDRIVE = 5.0e-3;
  parameter int  CYCLES = 8;

  localparam real PERIOD = 20.0e-9;

  logic clock = 1'b0;
  real  vin = OVERDRIVE;
  logic out;
  real  edge_time;

  addquen_model #(
    .A_PRE(A_PRE), .GM_IN_OVER_G(GM_IN_OVER_G), .T_F(T_F), .TAU0(TAU0),
    .T_START(T_START), .T_B(T_B), .T_L(T_L), .TAU_L(TAU_L), .V_L(V_L),
    .V_SWING(V_SWING), .OFFSET(OFFSET), .NOISE(NOISE), .SEED(SEED)
  ) dut (.CLK(clock), .VIN(vin), .OUT(out));

  // clock, and the input's sign flipped mid-way between edges
  initial begin
    repeat (CYCLES) begin
      #(PERIOD / 2) clock = 1'b1;
      edge_time = $realtime;
      #(PERIOD / 4) vin = -vin;
      #(PERIOD / 4) clock = 1'b0;
    end
    $display("cycles = %0d", CYCLES);
    $finish;
  end

  always @(out)
    if ($realtime > 0.0)
      $display("%s = %.6e", out ? "rise" : "fall", $realtime - edge_time);
endmodule
