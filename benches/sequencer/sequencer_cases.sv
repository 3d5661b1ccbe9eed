`timescale 1ns / 1ps

module sequencer_cases;

  localparam real PERIOD = 10.0;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic power_on_reset = 1'b1;
  logic gate = 1'b0;
  wire  gated_clk = clk & gate;
  wire [5:0] pins_out;
  wire clk_en, bias_en, ea_en, drv_en, ss_en, pgood;
  assign {clk_en, bias_en, ea_en, drv_en, ss_en, pgood} = pins_out;

  sequencer dut (
      .pins_in ({power_on_reset, gated_clk, en}),
      .pins_out(pins_out)
  );

  always #(PERIOD / 2) clk = ~clk;

  // clock gate as in the clock input buffer: the enable passes while CLK is low
  always @(clk or clk_en) if (!clk) gate <= clk_en;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // times of the last edges of the outputs
  real bias_rise, bias_fall, drv_rise, drv_fall, ss_rise, ss_fall, pgood_rise, pgood_fall, en_edge;
  int gated_edges = 0;
  always @(posedge bias_en) bias_rise = $realtime;
  always @(negedge bias_en) bias_fall = $realtime;
  always @(posedge drv_en) drv_rise = $realtime;
  always @(negedge drv_en) drv_fall = $realtime;
  always @(posedge ss_en) ss_rise = $realtime;
  always @(negedge ss_en) ss_fall = $realtime;
  always @(posedge pgood) pgood_rise = $realtime;
  always @(negedge pgood) pgood_fall = $realtime;
  always @(posedge gated_clk) gated_edges++;

  function automatic bit resting();
    return {clk_en, bias_en, ea_en, drv_en, ss_en, pgood} === 6'b0;
  endfunction

  task automatic set_en(input logic level);
    en = level;
    en_edge = $realtime;
  endtask

  // a pin change away from the clock edges, as from an unrelated source
  task automatic wait_off_edge(input real delay);
    #(delay);
    #3.3;
  endtask

  task automatic power_up(input logic level);
    power_on_reset = 1'b1;
    en = level;
    #200;
    check(bias_en === 1'b0 && ss_en === 1'b0 && pgood === 1'b0, "outputs low while the reset is held");
    power_on_reset = 1'b0;
  endtask

  task automatic wake_and_check();
    real start;
    start = $realtime;
    set_en(1'b1);
    #3000;
    check(bias_rise > start && bias_rise - start < 50.0, $sformatf("bias enabled %0.1f ns after EN", bias_rise - start));
    check(drv_rise - bias_rise > 580.0 && drv_rise - bias_rise < 600.0,
          $sformatf("drivers released %0.1f ns after the bias", drv_rise - bias_rise));
    check(ss_rise - bias_rise >= 630.0 && ss_rise - bias_rise < 650.0,
          $sformatf("soft-start released %0.1f ns after the bias", ss_rise - bias_rise));
    check(pgood_rise - start > 2750.0 && pgood_rise - start < 2850.0,
          $sformatf("pgood %0.1f ns after EN", pgood_rise - start));
  endtask

  task automatic stop_and_check();
    real start;
    start = $realtime;
    set_en(1'b0);
    #1;
    check(pgood === 1'b0, "pgood falls with the pin");
    #100;
    check(ss_en === 1'b0 && drv_en === 1'b1 && ea_en === 1'b1 && bias_en === 1'b1, "soft stop under regulation");
    #4100;
    check(drv_fall > start && drv_fall - start > 3950.0 && drv_fall - start < 4100.0,
          $sformatf("drivers stopped %0.1f ns after EN fell", drv_fall - start));
    check(resting(), "everything off after the stop sequence");
    gated_edges = 0;
    #500;
    check(gated_edges == 0, $sformatf("%0d clock edges passed the gate in power-down", gated_edges));
  endtask

  real first_rise;

  initial begin
    bias_rise = -1;
    drv_rise = -1;
    ss_rise = -1;
    pgood_rise = -1;

    // power-up with EN low
    power_up(1'b0);
    gated_edges = 0;
    #500;
    check(resting(), "power-down after a power-up with EN low");
    check(gated_edges == 0, "clock gated after a power-up with EN low");
    check(^pins_out !== 1'bx, "no unknown output after the reset");

    // normal wake-up and stop
    wait_off_edge(0);
    wake_and_check();
    stop_and_check();

    // power-up with EN high
    power_up(1'b1);
    en_edge = $realtime;
    #3000;
    check(bias_rise > en_edge && bias_rise - en_edge < 50.0, "bias enabled once the reset is released with EN high");
    check(ss_rise - bias_rise >= 630.0, "soft-start after a power-up with EN high");
    check(pgood === 1'b1, "pgood after a power-up with EN high");
    stop_and_check();

    // EN low for 0.1 us before the drivers are released: straight to power-down, then a fresh wake-up
    wait_off_edge(0);
    set_en(1'b1);
    first_rise = $realtime;
    #100;
    set_en(1'b0);
    #100;
    check(bias_en === 1'b0 && drv_en === 1'b0, "a stop before the drivers' release goes straight to power-down");
    set_en(1'b1);
    #1000;
    check(ss_rise - bias_rise >= 630.0 && ss_rise > en_edge,
          $sformatf("soft-start %0.1f ns after the last bias enable", ss_rise - bias_rise));
    check(ss_rise - first_rise >= 850.0, "soft-start not before 0.65 us after the bias enable that followed EN's return");
    #2000;
    check(pgood === 1'b1, "pgood after a restart in the bias phase");
    stop_and_check();

    // EN low after the drivers' release but before the soft-start: resume without a new bias start
    wait_off_edge(0);
    set_en(1'b1);
    #615;
    check(drv_en === 1'b1 && ss_en === 1'b0, "drivers released, soft-start held");
    set_en(1'b0);
    #10;
    set_en(1'b1);
    #200;
    check(bias_fall < bias_rise, "bias stays on through a resumed wake-up");
    check(ss_rise > en_edge && ss_rise - bias_rise >= 630.0, "soft-start after a stop in the drive phase");
    #3000;
    check(pgood === 1'b1, "pgood after a stop in the drive phase");
    stop_and_check();

    // EN low during the soft-start: the discharge stops and the wake-up resumes at once
    wait_off_edge(0);
    set_en(1'b1);
    #1000;
    set_en(1'b0);
    #200;
    check(ss_en === 1'b0 && drv_en === 1'b1, "soft stop running");
    set_en(1'b1);
    #50;
    check(ss_en === 1'b1 && ss_rise - en_edge < 40.0, $sformatf("soft-start released %0.1f ns after EN returned", ss_rise - en_edge));
    check(drv_fall < drv_rise && bias_fall < bias_rise, "drivers and bias stay on through the resume");
    #2000;
    check(pgood === 1'b0, "pgood count restarts after the resume");
    #300;
    check(pgood === 1'b1 && pgood_rise - ss_rise > 2140.0 && pgood_rise - ss_rise < 2170.0,
          $sformatf("pgood %0.1f ns after the soft-start's new release", pgood_rise - ss_rise));

    // EN low after pgood, returning late in the stop sequence
    set_en(1'b0);
    #3500;
    set_en(1'b1);
    #50;
    check(ss_en === 1'b1 && drv_fall < drv_rise, "resume late in the stop sequence");
    stop_and_check();

    // a pulse on EN across one clock edge leaves the gate closed and the synchroniser empty
    @(negedge clk);
    #1;
    set_en(1'b1);
    #6;
    set_en(1'b0);
    #200;
    check(resting() && dut.en_sync === 2'b00, "short EN pulse in power-down");

    // reset while regulating clears everything at once
    wake_and_check();
    power_on_reset = 1'b1;
    #1;
    check(bias_en === 1'b0 && drv_en === 1'b0 && ss_en === 1'b0 && pgood === 1'b0, "reset clears the outputs at once");
    set_en(1'b0);
    #100;
    power_on_reset = 1'b0;
    #500;
    check(resting(), "power-down after a reset with EN low");

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
