`timescale 1ns / 1ps

// starting state of a testbench: power-down as after a power-up with EN low, or regulating long after a wake-up
module sequencer_start #(
    parameter bit REGULATING = 1'b0
) (
    input  logic [2:0] pins_in,
    output logic [5:0] pins_out
);

  // the pins read unknown until the cosimulation's first input event, and an output that depends on one would
  // change after the operating point and force a second one, so the wrapper reads them as low until then
  logic [2:0] pins_known;
  assign pins_known = {pins_in[2] === 1'b1, pins_in[1] === 1'b1, pins_in[0] === 1'b1};

  sequencer core (
      .pins_in (pins_known),
      .pins_out(pins_out)
  );

  initial begin
    core.state      = REGULATING ? core.READY : core.OFF;
    core.count      = '0;
    core.age        = REGULATING ? 7'(core.SOFT_CYCLES) : '0;
    core.en_sync    = {2{REGULATING}};
    core.reset_sync = 2'b11;
  end

endmodule
