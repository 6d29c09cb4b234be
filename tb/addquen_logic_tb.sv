// Self-checking bench of the test-mode logic around the comparator model.
`timescale 1ns/1ps

module addquen_logic_tb;
  localparam real HALF_PERIOD = 10.0;
  localparam real ONE = 20e-3;
  localparam real ZERO = -20e-3;
  localparam int DECISIONS = 64;
  localparam int FRAME_BITS = 8;
  localparam int FRAME_CLOCKS = DECISIONS + FRAME_BITS;
  localparam int START_LIMIT = 200;

  logic CLK = 1'b0;
  logic TM = 1'b0;
  real  VIN = ZERO;
  wire  OUT, SDO;

  addquen_model model (.CLK(CLK), .VIN(VIN), .OUT(OUT));
  addquen_testmode testmode (.CLK(CLK), .TM(TM), .OUT(OUT), .SDO(SDO));

  always #(HALF_PERIOD) CLK = ~CLK;

  int errors = 0;
  int segment = -1;
  int record = 0;
  int expected = 0;

  // TM and SDO once per clock, steady at the rising edge
  always @(posedge CLK)
    if (record != 0) $fdisplay(record, "%b %b", TM, SDO);

  // SDO low whenever TM is low, 1 ps after any change and at every clock edge
  always @(TM or SDO) begin
    #0.001;
    if (TM === 1'b0 && SDO !== 1'b0) begin
      errors++;
      $display("%t: SDO is %b with TM low", $realtime, SDO);
    end
  end

  always @(CLK)
    if (TM === 1'b0 && SDO !== 1'b0) begin
      errors++;
      $display("%t: SDO is %b with TM low at a clock edge", $realtime, SDO);
    end

  // Wait for the next start bit, 1 ns after the falling edge that sends it
  task automatic next_start();
    int clocks;
    clocks = 0;
    do begin
      @(negedge CLK);
      #1;
      clocks++;
    end while (SDO !== 1'b1 && clocks < START_LIMIT);
    if (SDO !== 1'b1) begin
      errors++;
      $display("%t: no start bit within %0d clocks", $realtime, START_LIMIT);
    end
  endtask

  function automatic bit decision(int target, int index);
    case (target)
      0:  return 1'b0;
      1:  return index == DECISIONS - 1;
      32: return index % 2 == 1;
      63: return index != 0;
      64: return 1'b1;
      default: $fatal(1, "no decision pattern for a count of %0d", target);
    endcase
  endfunction

  task automatic expect_count(int count);
    $fdisplay(expected, "%0d %0d", segment, count);
  endtask

  // Drive one input per decision for the frame that follows the start bit
  // just seen. The eight decisions that are not counted are ones for a count
  // of 0 and zeros otherwise, and every pattern but 0 has a one last, so a
  // window that opens a clock early changes every count.
  task automatic drive_frame(int target, bit listed = 1'b1);
    real fill;
    fill = (target == 0) ? ONE : ZERO;
    if (listed) expect_count(target);
    for (int clock = 1; clock <= FRAME_CLOCKS; clock++) begin
      if (clock <= FRAME_BITS) VIN = fill;
      else VIN = decision(target, clock - FRAME_BITS - 1) ? ONE : ZERO;
      @(negedge CLK);
      #1;
    end
    if (SDO !== 1'b1) begin
      errors++;
      $display("%t: no start bit %0d clocks after the last one", $realtime, FRAME_CLOCKS);
      next_start();
    end
  endtask

  // Raise TM away from both clock edges, with a steady input for the first frame
  task automatic raise_tm(real level);
    VIN = level;
    @(posedge CLK);
    #3 TM = 1'b1;
    segment++;
    next_start();
    expect_count(level > 0.0 ? DECISIONS : 0);
  endtask

  int rising[5] = '{0, 1, 32, 63, 64};
  int falling[5] = '{64, 63, 32, 1, 0};

  initial begin
    record = $fopen("logic_record.txt", "w");
    expected = $fopen("logic_expected.txt", "w");
    if (record == 0 || expected == 0) $fatal(1, "cannot open the record files");

    // TM low from power-up
    repeat (4) @(negedge CLK);
    raise_tm(ONE);
    foreach (rising[i]) drive_frame(rising[i]);

    // TM falls 30 decisions into a counting window, whose ones must not reach
    // the first frame after TM rises again
    VIN = ONE;
    repeat (FRAME_BITS + 30) @(negedge CLK);
    #5 TM = 1'b0;
    repeat (5) @(negedge CLK);
    raise_tm(ZERO);
    foreach (falling[i]) drive_frame(falling[i]);

    // TM falls while SDO sends the MSB of a count of 64, so SDO must drop from high
    drive_frame(64, 1'b0);
    @(negedge CLK);
    #5 TM = 1'b0;
    repeat (5) @(negedge CLK);
    raise_tm(ONE);
    drive_frame(1);

    repeat (2 * FRAME_BITS) @(negedge CLK);
    $fdisplay(record, "end %0d", errors);
    $fclose(record);
    $fclose(expected);
    $finish;
  end
endmodule
