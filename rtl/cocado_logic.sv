// Cocado alignment, correction and wake-up logic.
//
// Each comparator latch holds its decision for a whole period, so the corrected code is built in
// Horner form down the pipeline: with a = D + 1, the partial sum 2 * sum(k-1) + a_k is registered
// on the clkd edge mid-way through stage k's decision, and code = 2 * sum(6) + F is registered on
// the fourth rising clkd edge after the sample, 3.5 clock periods later. PD resets every flip-flop
// at once, and valid rises after the 32nd clock after PD falls. The wake counter wraps from any
// state above its final value, so a power-up with PD low can't lock it out, but PD must then be
// held high for two CLK periods before valid means that the analog part has settled.
module cocado_logic (
    input  logic       clkd,
    input  logic       pd,
    input  logic [6:1] dh,
    input  logic [6:1] dl,
    input  logic [2:0] flash,
    output logic [7:0] code,
    output logic       valid
);

  // valid rises after clock WakeFinal + 2 (two clocks of reset release)
  localparam int WakeWidth = 5;
  localparam logic [WakeWidth-1:0] WakeFinal = 5'd30;

  // D + 1 as {msb, lsb}: 2, 1, 0, and the DH=1 DL=0 bubble read as 1
  function automatic logic [1:0] level(input logic high, input logic low);
    return {high & low, high ^ low};
  endfunction

  // reset synchroniser
  logic [1:0] sync;
  logic       reset;

  always_ff @(posedge clkd or posedge pd)
    if (pd) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};

  assign reset = ~sync[1];

  // partial sums, stage 1 alone and then one stage more on each edge
  // The datapath needs no reset, but a kit flip-flop leaks least in its reset state (11.9 nA
  // against up to 18 nA holding a one, ff, 70 C) and the reset pin costs no cell.
  logic [1:0] sum1;
  logic [2:0] sum2;
  logic [3:0] sum3;
  logic [4:0] sum4;
  logic [5:0] sum5;
  logic [6:0] sum6;

  always_ff @(posedge clkd or posedge reset)
    if (reset) begin
      sum1 <= '0;
      sum3 <= '0;
      sum5 <= '0;
    end else begin
      sum1 <= level(dh[1], dl[1]);
      sum3 <= {sum2, 1'b0} + level(dh[3], dl[3]);
      sum5 <= {sum4, 1'b0} + level(dh[5], dl[5]);
    end

  always_ff @(negedge clkd or posedge reset)
    if (reset) begin
      sum2 <= '0;
      sum4 <= '0;
      sum6 <= '0;
    end else begin
      sum2 <= {sum1, 1'b0} + level(dh[2], dl[2]);
      sum4 <= {sum3, 1'b0} + level(dh[4], dl[4]);
      sum6 <= {sum5, 1'b0} + level(dh[6], dl[6]);
    end

  // code = 2 * sum6 + F, where F counts the flash outputs that are high
  always_ff @(posedge clkd or posedge reset)
    if (reset) code <= '0;
    else code <= {sum6, 1'b0} + flash[0] + flash[1] + flash[2];

  // wake counter
  logic [WakeWidth-1:0] count;

  always_ff @(posedge clkd or posedge reset)
    if (reset) begin
      count <= '0;
      valid <= 1'b0;
    end else begin
      if (count != WakeFinal) count <= count + 1'b1;
      valid <= (count == WakeFinal) || (count == WakeFinal - 1'b1);
    end

endmodule
