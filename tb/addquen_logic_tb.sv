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

  // Frame latency, in falling edges counted from the first one after TM rises
  // (1): release_sync takes the edges 1 and 2, the decisions of the edges 3 to
  // 66 are counted, and the edge 66 also sends the start bit.
  localparam int RELEASE_EDGES = 2;
  localparam int FIRST_START = RELEASE_EDGES + DECISIONS;

  // Registers that start at random: every value of release_sync, sending and
  // step, each once with ones and frame at random and once with ones at random
  // and frame zero, so that a sending phase under way shows nothing on SDO.
  // Each such segment keeps TM high for RANDOM_EDGES falling edges, enough for
  // three frames from the latest second start bit (the 202nd edge,
  // SECOND_START_LIMIT in addquen/logic_bench.py).
  localparam int CONTROL_STATES = 4 * 2 * 64;
  localparam int RANDOM_EDGES = 202 + 2 * FRAME_CLOCKS + FRAME_BITS;

  logic CLK = 1'b0;
  logic TM = 1'b0;
  real  VIN = ZERO;
  wire  OUT, SDO;

  // model at tt, as in the datasheet's parameter table, with no offset
  addquen_model #(
    .A_PRE(3.51), .GM_IN_OVER_G(1.03), .T_F(0.918e-9), .TAU0(0.426e-9),
    .T_START(0.495e-9), .T_B(1.099e-9), .T_L(0.362e-9), .TAU_L(0.025e-9),
    .V_L(0.194), .V_SWING(0.357), .OFFSET(0.0), .NOISE(0.50e-3), .SEED(1)
  ) model (.CLK(CLK), .LL(1'b0), .VIN(VIN), .OUT(OUT));
  addquen_testmode testmode (.CLK(CLK), .TM(TM), .OUT(OUT), .SDO(SDO));

  always #(HALF_PERIOD) CLK = ~CLK;

  int errors = 0;
  int segment = -1;
  int record = 0;
  int expected = 0;

  // OUT as the logic took it on the last falling edge. OUT moves only some
  // nanoseconds after a rising edge, so the logic and this block see one level.
  logic taken = 1'bx;
  always @(negedge CLK) taken = OUT;

  // TM, SDO and the decision taken, once per clock, steady at the rising edge
  always @(posedge CLK)
    if (record != 0) $fdisplay(record, "%b %b %b", TM, SDO, taken);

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

  // Wait for the next start bit, 1 ns after the falling edge that sends it,
  // and give the number of falling edges waited
  task automatic next_start(output int clocks);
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
    int waited;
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
      next_start(waited);
    end
  endtask

  // Raise TM away from both clock edges, with a steady input for the first
  // frame, and check that its start bit comes on the falling edge FIRST_START.
  task automatic raise_tm(real level);
    int edges;
    VIN = level;
    @(posedge CLK);
    #3 TM = 1'b1;
    segment++;
    next_start(edges);
    if (SDO === 1'b1 && edges != FIRST_START) begin
      errors++;
      $display("%t: first start bit on falling edge %0d after TM rose, expected %0d",
               $realtime, edges, FIRST_START);
    end
    expect_count(level > 0.0 ? DECISIONS : 0);
  endtask

  // Random decisions, one input per clock, while random_inputs is set
  int input_seed = 7;
  bit random_inputs = 1'b0;
  always @(negedge CLK)
    if (random_inputs) #1 VIN = $random(input_seed) & 1 ? ONE : ZERO;

  // TM high with the registers at the values given, as after a power-up with
  // TM never low over a falling edge. TM rises and the values are forced
  // before the next falling edge, then released while TM stays high.
  int register_seed = 3;
  logic [1:0] start_sync;
  logic       start_sending;
  logic [5:0] start_step;
  logic [6:0] start_ones;
  logic [7:0] start_frame;

  task automatic random_start(int state, bit frame_zero);
    start_sync = state[1:0];
    start_sending = state[2];
    start_step = state[8:3];
    start_ones = 7'($random(register_seed));
    start_frame = frame_zero ? 8'd0 : 8'($random(register_seed));
    random_inputs = 1'b1;
    @(posedge CLK);
    #3 TM = 1'b1;
    segment++;
    $fdisplay(expected, "%0d random", segment);
    force testmode.release_sync = start_sync;
    force testmode.sending = start_sending;
    force testmode.step = start_step;
    force testmode.ones = start_ones;
    force testmode.frame = start_frame;
    #1;
    release testmode.release_sync;
    release testmode.sending;
    release testmode.step;
    release testmode.ones;
    release testmode.frame;
    if (testmode.release_sync !== start_sync || testmode.sending !== start_sending
        || testmode.step !== start_step || testmode.ones !== start_ones
        || testmode.frame !== start_frame) begin
      errors++;
      $display("%t: the registers did not keep the values forced into them", $realtime);
    end
    repeat (RANDOM_EDGES) @(negedge CLK);
    #5 TM = 1'b0;
    random_inputs = 1'b0;
    repeat (2) @(negedge CLK);
  endtask

  int rising[5] = '{0, 1, 32, 63, 64};
  int falling[5] = '{64, 63, 32, 1, 0};

  initial begin
    $timeformat(-9, 3, " ns", 0);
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
    #5 TM = 1'b0;
    repeat (5) @(negedge CLK);

    // registers at random with TM high
    for (int state = 0; state < CONTROL_STATES; state++) begin
      random_start(state, 1'b0);
      random_start(state, 1'b1);
    end

    repeat (2) @(negedge CLK);
    $fdisplay(record, "end %0d", errors);
    $fclose(record);
    $fclose(expected);
    $finish;
  end
endmodule
