// Reset test of the test-mode logic: SDO must never be X or Z, and no register
// may be X or Z from the first falling clock edge (1 to 0) with TM low on.
// Before that edge the registers may be unknown, as at a power-up.
`timescale 1ns/1ps

module addquen_reset_tb;
  localparam real HALF_PERIOD = 10.0;
  localparam int FRAME_CLOCKS = 72;
  localparam int START_LIMIT = 200;

  logic CLK = 1'bx;
  logic TM = 1'b0;
  logic OUT = 1'bx;
  bit   out_known = 1'b0;
  wire  SDO;

  addquen_testmode testmode (.CLK(CLK), .TM(TM), .OUT(OUT), .SDO(SDO));

  // The clock is unknown for the first half period after power-up
  initial begin
    #(HALF_PERIOD / 2) CLK = 1'b0;
    forever #(HALF_PERIOD) CLK = ~CLK;
  end

  // seeded decisions while OUT is known, X otherwise
  int seed = 11;
  always @(posedge CLK)
    OUT <= #3 out_known ? 1'($random(seed)) : 1'bx;

  // Every change of SDO, and a sample every nanosecond from 1 ps on, so an
  // unknown level present from time 0 is caught as well.
  int unknown = 0;
  int samples = 0;

  task automatic check(string when);
    samples++;
    if ($isunknown(SDO)) begin
      unknown++;
      if (unknown <= 20) $display("%t: SDO is %b (%s)", $realtime, SDO, when);
    end
  endtask

  always @(SDO) check("change");

  initial begin
    #0.001;
    forever begin
      check("sample");
      #1;
    end
  end

  // Every register of the logic, on every change and every nanosecond, from
  // 1 ps after the first falling edge (1 to 0) with TM low
  int unknown_registers = 0;
  int register_samples = 0;
  bit registers_known = 1'b0;

  task automatic check_registers(string when);
    if (!registers_known) return;
    register_samples++;
    if ($isunknown({testmode.release_sync, testmode.sending, testmode.step,
                    testmode.ones, testmode.frame})) begin
      unknown_registers++;
      if (unknown_registers <= 20)
        $display("%t: unknown register (%s): release_sync %b sending %b step %b ones %b frame %b",
                 $realtime, when, testmode.release_sync, testmode.sending, testmode.step,
                 testmode.ones, testmode.frame);
    end
  endtask

  always @(testmode.release_sync or testmode.sending or testmode.step or testmode.ones
           or testmode.frame)
    check_registers("change");

  logic last_clock = 1'bx;
  initial begin
    forever begin
      @(CLK);
      if (last_clock === 1'b1 && CLK === 1'b0 && TM === 1'b0) break;
      last_clock = CLK;
    end
    #0.001 registers_known = 1'b1;
    forever begin
      check_registers("sample");
      #1;
    end
  end

  task automatic next_start();
    int clocks;
    clocks = 0;
    while (SDO !== 1'b1 && clocks < START_LIMIT) begin
      @(negedge CLK);
      #1;
      clocks++;
    end
    if (SDO !== 1'b1) $fatal(1, "no start bit within %0d clocks", START_LIMIT);
  endtask

  // OUT known from before TM rises, unknown from the moment TM falls
  task automatic raise_tm();
    out_known = 1'b1;
    @(posedge CLK);
    #5 TM = 1'b1;
  endtask

  task automatic drop_tm();
    TM = 1'b0;
    out_known = 1'b0;
    OUT = 1'bx;
    repeat (6) @(negedge CLK);
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    // power-up with TM low and OUT unknown for several clocks
    repeat (6) @(negedge CLK);
    raise_tm();
    repeat (2 * FRAME_CLOCKS) @(negedge CLK);

    // TM falls while the start bit is high
    next_start();
    #2 drop_tm();
    raise_tm();

    // TM falls in the middle of a counting window
    next_start();
    repeat (40) @(negedge CLK);
    #4 drop_tm();
    raise_tm();
    repeat (2 * FRAME_CLOCKS) @(negedge CLK);

    $display("sdo_samples %0d", samples);
    $display("unknown_sdo %0d", unknown);
    $display("register_samples %0d", register_samples);
    $display("unknown_registers %0d", unknown_registers);
    $finish;
  end
endmodule
