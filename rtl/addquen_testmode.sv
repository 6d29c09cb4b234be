// Test mode of the Addquen comparator, which lets production test read the offset
// with no analog probe. While TM is high, OUT is sampled on every falling clock
// edge and the ones among 64 decisions are counted. The count then leaves on SDO
// as a start bit and seven bits, MSB first, one bit per clock, and the next frame
// begins. TM low clears every register at once and holds SDO low.
//
// SDO is high only while a frame is sent, and the count of ones is cleared as
// a frame's sending ends. Registers that start at random with TM high (TM not
// yet low over a falling clock edge) then spoil at most the first frame.

module addquen_testmode (
  input  logic CLK,
  input  logic TM,
  input  logic OUT,
  output logic SDO
);
  localparam int DECISIONS = 64;
  localparam int COUNT_BITS = 7;

  logic [1:0]          release_sync;
  logic                sending;
  logic [5:0]          step;
  logic [COUNT_BITS-1:0] ones;
  logic [COUNT_BITS:0] frame;

  // TM clears at once but is released on a falling edge, two edges late
  always_ff @(negedge CLK or negedge TM)
    if (!TM) release_sync <= '0;
    else     release_sync <= {release_sync[0], 1'b1};

  // count, then send
  always_ff @(negedge CLK or negedge TM)
    if (!TM) begin
      sending <= 1'b0;
      step    <= '0;
      ones    <= '0;
      frame   <= '0;
    end else if (release_sync[1]) begin
      if (!sending) begin
        step <= step + 1'b1;
        if (step == 6'(DECISIONS - 1)) begin
          sending <= 1'b1;
          step    <= '0;
          frame   <= {1'b1, ones + COUNT_BITS'(OUT)};
        end else begin
          ones <= ones + COUNT_BITS'(OUT);
        end
      end else begin
        step  <= step + 1'b1;
        frame <= frame << 1;
        if (step == 6'(COUNT_BITS)) begin
          sending <= 1'b0;
          step    <= '0;
          ones    <= '0;
        end
      end
    end

  assign SDO = TM & sending & frame[COUNT_BITS];
endmodule
