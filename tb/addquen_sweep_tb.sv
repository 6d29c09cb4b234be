// DC sweep of the model through the test-mode logic, one record line per clock.
`timescale 1ns/1ps

module addquen_sweep_tb;
  real half_period = 10.0;
  localparam int FRAME_BITS = 8;
  localparam int START_LIMIT = 200;

  logic CLK = 1'b0;
  logic LL = 1'b0;
  logic TM = 1'b0;
  real  VIN = 0.0;
  wire  OUT, SDO;

  // parameters from the defparam module of addquen/testmode_sim.py
  addquen_model model (.CLK(CLK), .LL(LL), .VIN(VIN), .OUT(OUT));
  addquen_testmode testmode (.CLK(CLK), .TM(TM), .OUT(OUT), .SDO(SDO));

  always #(half_period) CLK = ~CLK;

  real inputs[$];
  int  frames = 1;
  int  index = 0;
  int  record = 0;
  string inputs_name = "inputs.txt";
  string record_name = "record.txt";

  // SDO and the input applied, both steady at the rising edge
  always @(posedge CLK)
    if (record != 0) $fdisplay(record, "%b %0d", SDO, index);

  // SDO is low between frames, so the first high bit after a frame is the
  // next start bit. The rest of each frame is stepped over, because its MSB
  // can be high too.
  task automatic next_start();
    int clocks;
    clocks = 0;
    do begin
      @(negedge CLK);
      #1;
      clocks++;
      if (clocks > START_LIMIT) $fatal(1, "no start bit on SDO within %0d clocks", START_LIMIT);
    end while (SDO !== 1'b1);
  endtask

  task automatic skip_frame();
    repeat (FRAME_BITS - 1) @(negedge CLK);
  endtask

  initial begin
    int file, status;
    real value;

    void'($value$plusargs("frames=%d", frames));
    void'($value$plusargs("half_period=%g", half_period));
    if ($test$plusargs("light")) LL = 1'b1;
    void'($value$plusargs("inputs=%s", inputs_name));
    void'($value$plusargs("record=%s", record_name));
    if (frames < 1) $fatal(1, "frames must be at least 1, got %0d", frames);

    // inputs, one per line in volts
    file = $fopen(inputs_name, "r");
    if (file == 0) $fatal(1, "cannot open %s", inputs_name);
    while ($fscanf(file, "%g", value) == 1) inputs.push_back(value);
    if (!$feof(file)) $fatal(1, "unreadable line in %s after %0d inputs", inputs_name, inputs.size());
    $fclose(file);
    if (inputs.size() == 0) $fatal(1, "no inputs in %s", inputs_name);

    record = $fopen(record_name, "w");
    if (record == 0) $fatal(1, "cannot open %s", record_name);

    // TM low for a few clocks clears the logic
    VIN = inputs[0];
    repeat (4) @(negedge CLK);
    #1 TM = 1'b1;

    // Each input is applied right after a start bit, so the next counting
    // window sees it alone. The first input is there from the start.
    foreach (inputs[i])
      for (int frame = 0; frame < frames; frame++) begin
        next_start();
        if (frame == frames - 1 && i + 1 < inputs.size()) begin
          VIN = inputs[i + 1];
          index = i + 1;
        end
        skip_frame();
      end

    index = -1;
    repeat (FRAME_BITS) @(negedge CLK);
    $fdisplay(record, "end");
    $fclose(record);
    $finish;
  end
endmodule
