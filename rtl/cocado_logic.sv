// Cocado alignment, correction and wake-up logic.
//
// Each stage's decision pair is captured 25 ns after its strobe (odd stages and the flash on the
// rising edge of clkd, even stages on the falling edge) and delayed until all seven decisions of
// one sample meet, so the code of an input sampled at a CLK fall is registered on the fifth rising
// clkd edge after it, 4.5 clock periods later. PD resets every flip-flop at once, the reset is
// released on clkd, and valid rises after the 32nd clock after PD falls. The wake counter holds
// at its final value and wraps from any state above it, so it can't lock out when the supplies
// come up with PD low, but valid may then rise before the analog part has settled, which is why
// PD must be held high for at least two CLK periods after the supplies are up.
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

  // capture
  logic [1:0] odd1, odd3, odd5;
  logic [1:0] even2, even4, even6;
  logic [2:0] flash_q;

  always_ff @(posedge clkd or posedge reset)
    if (reset) begin
      odd1 <= '0;
      odd3 <= '0;
      odd5 <= '0;
    end else begin
      odd1 <= level(dh[1], dl[1]);
      odd3 <= level(dh[3], dl[3]);
      odd5 <= level(dh[5], dl[5]);
    end

  always_ff @(negedge clkd or posedge reset)
    if (reset) begin
      even2 <= '0;
      even4 <= '0;
      even6 <= '0;
    end else begin
      even2 <= level(dh[2], dl[2]);
      even4 <= level(dh[4], dl[4]);
      even6 <= level(dh[6], dl[6]);
    end

  // alignment to the flash capture, oldest pair in the top bits
  logic [5:0] s1, s2;
  logic [3:0] s3, s4;
  logic [1:0] s5, s6;

  always_ff @(posedge clkd or posedge reset)
    if (reset) begin
      s1 <= '0;
      s2 <= '0;
      s3 <= '0;
      s4 <= '0;
      s5 <= '0;
      s6 <= '0;
      flash_q <= '0;
    end else begin
      s1 <= {s1[3:0], odd1};
      s2 <= {s2[3:0], even2};
      s3 <= {s3[1:0], odd3};
      s4 <= {s4[1:0], even4};
      s5 <= odd5;
      s6 <= even6;
      flash_q <= flash;
    end

  // redundant add, in D + 1 so that the offset of 126 cancels
  logic [7:0] sum;

  assign sum = {s1[5:4], 6'b0} + {1'b0, s2[5:4], 5'b0} + {2'b0, s3[3:2], 4'b0}
             + {3'b0, s4[3:2], 3'b0} + {4'b0, s5, 2'b0} + {5'b0, s6, 1'b0}
             + {7'b0, flash_q[0]} + {7'b0, flash_q[1]} + {7'b0, flash_q[2]};

  always_ff @(posedge clkd or posedge reset)
    if (reset) code <= '0;
    else code <= sum;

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
