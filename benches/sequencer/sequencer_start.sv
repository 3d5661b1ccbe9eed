`timescale 1ns / 1ps

// starting state of a testbench: power-down as after a power-up with EN low, or regulating long after a wake-up
module sequencer_start #(
    parameter bit REGULATING = 1'b0
) (
    input  logic [1:0] pins_in,
    output logic [4:0] pins_out
);

  sequencer core (
      .pins_in (pins_in),
      .pins_out(pins_out)
  );

  initial begin
    core.state   = REGULATING ? core.READY : core.OFF;
    core.count   = '0;
    core.en_sync = {2{REGULATING}};
  end

endmodule
