`timescale 1ns / 1ps

// Cocado logic inside ngspice's d_cosim, one vector each way
module cocado_cosim (
    input  logic [16:0] pins,
    output logic [8:0]  outs
);

  cocado_logic logic_core (
      .clkd (pins[16]),
      .pd   (pins[15]),
      .dh   (pins[14:9]),
      .dl   (pins[8:3]),
      .flash(pins[2:0]),
      .code (outs[7:0]),
      .valid(outs[8])
  );

  // Flip-flops power up in an arbitrary state, which four-state simulation holds at X forever in
  // the wake counter when PD starts low. We start the counter at zero so that a run without a PD
  // pulse still gets a known valid.
  initial begin
    logic_core.count = '0;
    logic_core.valid = 1'b0;
  end

endmodule
