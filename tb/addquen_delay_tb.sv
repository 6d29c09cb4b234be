// Decision delay of the model, INP - INN alternating in sign every cycle.
`timescale 1s/1fs

module addquen_delay_tb;
  real  period = 20.0e-9;
  real  overdrive = 5.0e-3;
  int   cycles = 8;
  logic light = 1'b0;
  logic clock = 1'b0;
  real  vin;
  logic out;
  real  edge_time;

  // parameters from the defparam module of addquen/model_sim.py
  addquen_model model (.CLK(clock), .LL(light), .VIN(vin), .OUT(out));

  // clock, and the input's sign flipped mid-way between edges
  initial begin
    void'($value$plusargs("overdrive=%g", overdrive));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("period=%g", period));
    if ($test$plusargs("light")) light = 1'b1;
    vin = overdrive;
    repeat (cycles) begin
      #(period / 2) clock = 1'b1;
      edge_time = $realtime;
      #(period / 4) vin = -vin;
      #(period / 4) clock = 1'b0;
    end
    $display("cycles = %0d", cycles);
    $finish;
  end

  always @(out)
    if ($realtime > 0.0)
      $display("%s = %.6e", out ? "rise" : "fall", $realtime - edge_time);
endmodule
