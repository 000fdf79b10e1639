// ==============================================================================
// eupslew_clkgen_tb.sv  self-checking bench of the clock generator
// ==============================================================================

`timescale 1ns / 1ps
`default_nettype none

module eupslew_clkgen_tb;

  // ----------------------------------------------------------------------------
  // Stimulus settings
  // ----------------------------------------------------------------------------
  // The kit's cell models have zero delay, so the phases settle within the time
  // step of an input edge. SETTLE only has to be longer than one time step.
  localparam real SETTLE        = 1.0;      // ns
  localparam real HALF_PERIOD   = 2000.0;   // ns, 250 kHz
  localparam real STOPPED       = 50000.0;  // ns
  localparam int  HALF_MIN      = 20;       // ns
  localparam int  HALF_MAX      = 6000;     // ns
  localparam int  RANDOM_EDGES  = 3000;
  localparam int  RESET_ODDS    = 25;
  localparam int  RELEASE_ODDS  = 4;
  localparam int  PD_ODDS       = 5;
  localparam int  CHANGE_LIMIT  = 1000;

  // ----------------------------------------------------------------------------
  // Design under test
  // ----------------------------------------------------------------------------
  logic clk;
  logic rst_n;
  logic pd;
  wire  phi_rst;
  wire  phi_rst_b;
  wire  phi_int;
  wire  phi_int_b;
  wire  sleep;
  wire  sleep_b;

  eupslew_clkgen dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .pd        (pd),
    .phi_rst   (phi_rst),
    .phi_rst_b (phi_rst_b),
    .phi_int   (phi_int),
    .phi_int_b (phi_int_b),
    .sleep     (sleep),
    .sleep_b   (sleep_b)
  );

  // ----------------------------------------------------------------------------
  // Check bookkeeping
  // ----------------------------------------------------------------------------
  int failures      = 0;
  int checks        = 0;
  bit reset_applied = 1'b0;
  int seed          = 11;

  // Every input edge and every phase change takes the next number, so the
  // delta order within one time step is kept.
  int unsigned order            = 0;
  int unsigned edge_order       = 0;
  int unsigned last_phase_order = 0;
  int unsigned rst_rise_order   = 0;
  int unsigned rst_fall_order   = 0;
  int unsigned int_rise_order   = 0;
  int unsigned int_fall_order   = 0;
  int unsigned sleep_order      = 0;

  // Numbers of the last edges that open an integrate phase (clk falling with
  // rst_n high, rst_n rising with clk low), close one (clk rising, rst_n
  // falling) and sample pd (clk rising with rst_n high)
  int unsigned open_order       = 0;
  int unsigned close_order      = 0;
  int unsigned sample_order     = 0;
  string       edge_name        = "power-up";

  // sleep as the reference model holds it, and power-down once an edge has
  // settled with sleep high
  logic        sleep_expected   = 1'b0;
  bit          asleep           = 1'b0;

  real change_time = -1.0;
  int  changes     = 0;

  // Icarus 13 reports some known concatenations as unknown in $isunknown, so
  // the reduction XOR is used instead.
  function automatic bit known(input logic [5:0] value);
    return (^value) !== 1'bx;
  endfunction

  task automatic check(input bit passed, input string what);
    checks = checks + 1;
    if (!passed) begin
      failures = failures + 1;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Reference model
  // ----------------------------------------------------------------------------
  // The reset phase follows clk high and is held by rst_n low or sleep high.
  // The integrate phase is its complement once all have settled.
  function automatic logic reference_reset(input logic clock, input logic reset_n,
                                           input logic asleep_now);
    return clock | ~reset_n | asleep_now;
  endfunction

  // pd is taken at a clk rise with rst_n high, and rst_n low clears it.
  function automatic logic reference_sleep(input logic was_clock, input logic clock,
                                           input logic reset_n, input logic power_down,
                                           input logic was_sleep);
    if (reset_n !== 1'b1)
      return 1'b0;
    if (was_clock === 1'b0 && clock === 1'b1)
      return power_down;
    return was_sleep;
  endfunction

  // ----------------------------------------------------------------------------
  // Monitors
  // ----------------------------------------------------------------------------
  task automatic number_change(input logic phase, inout int unsigned rise_order,
                              inout int unsigned fall_order);
    order            = order + 1;
    last_phase_order = order;
    if (phase === 1'b1) rise_order = order;
    if (phase === 1'b0) fall_order = order;
  endtask

  always @(phi_rst) number_change(phi_rst, rst_rise_order, rst_fall_order);
  always @(phi_int) number_change(phi_int, int_rise_order, int_fall_order);

  always @(sleep) begin
    order       = order + 1;
    sleep_order = order;
  end

  // overlap
  always @(phi_rst or phi_int)
    check(!(phi_rst === 1'b1 && phi_int === 1'b1), "phi_rst and phi_int are both high");

  // unknown outputs once reset is applied
  always @(phi_rst or phi_rst_b or phi_int or phi_int_b or sleep or sleep_b)
    if (reset_applied)
      check(known({phi_rst, phi_rst_b, phi_int, phi_int_b, sleep, sleep_b}),
            $sformatf("unknown output: phi_rst %b, phi_rst_b %b, phi_int %b, phi_int_b %b, sleep %b, sleep_b %b",
                      phi_rst, phi_rst_b, phi_int, phi_int_b, sleep, sleep_b));

  // whole integrate phases
  always @(phi_int)
    if (reset_applied) begin
      if (phi_int === 1'b1)
        check(edge_order == open_order,
              $sformatf("phi_int rose at %s, which opens no integrate phase", edge_name));
      else
        check(edge_order == close_order,
              $sformatf("phi_int fell at %s, which ends no integrate phase", edge_name));
    end

  // sleep moves only at a sampling edge or with rst_n low
  always @(sleep)
    if (reset_applied)
      check(edge_order == sample_order || rst_n === 1'b0,
            $sformatf("sleep moved to %b at %s", sleep, edge_name));

  // still outputs in power-down, exit edge included
  always @(phi_rst or phi_rst_b or phi_int or phi_int_b)
    if (reset_applied)
      check(!asleep, $sformatf("a phase output moved in power-down at %s", edge_name));

  // A loop that oscillates in zero delay never lets time advance, and Icarus
  // only ends the run once the time step is done. Every feedback path of the
  // generator passes through a phase output, so both are forced to break the
  // loop before the run is stopped without its figure lines.
  always @(phi_rst or phi_int) begin
    if ($realtime != change_time) begin
      change_time = $realtime;
      changes     = 0;
    end
    changes = changes + 1;
    if (changes == CHANGE_LIMIT) begin
      force phi_rst = 1'b0;
      force phi_int = 1'b0;
      $fatal(1, "FAIL at %0.3f ns: the phases changed %0d times in one time step",
             $realtime, CHANGE_LIMIT);
    end
  end

  // ----------------------------------------------------------------------------
  // Checks of one settled state and one edge
  // ----------------------------------------------------------------------------
  task automatic check_state(input logic reset_phase, input string when);
    check(sleep === sleep_expected && sleep_b === ~sleep_expected,
          $sformatf("sleep %b, sleep_b %b, expected sleep %b %s",
                    sleep, sleep_b, sleep_expected, when));
    check(phi_rst === reset_phase,
          $sformatf("phi_rst is %b, expected %b %s", phi_rst, reset_phase, when));
    check(phi_int === ~reset_phase,
          $sformatf("phi_int is %b, expected %b %s", phi_int, ~reset_phase, when));
    check(known(phi_rst) && phi_rst_b === ~phi_rst,
          $sformatf("phi_rst_b is %b with phi_rst %b %s", phi_rst_b, phi_rst, when));
    check(known(phi_int) && phi_int_b === ~phi_int,
          $sformatf("phi_int_b is %b with phi_int %b %s", phi_int_b, phi_int, when));
  endtask

  task automatic check_edge(input logic was_reset, input logic is_reset, input logic was_sleep);
    if (was_reset === is_reset)
      check(last_phase_order < edge_order,
            $sformatf("a phase moved at %s, where both must hold", edge_name));
    else if (is_reset)
      check(int_fall_order > edge_order && rst_rise_order > int_fall_order,
            $sformatf("phi_int did not fall before phi_rst rose at %s", edge_name));
    else
      check(rst_fall_order > edge_order && int_rise_order > rst_fall_order,
            $sformatf("phi_rst did not fall before phi_int rose at %s", edge_name));
    if (was_sleep === sleep_expected)
      check(sleep_order < edge_order,
            $sformatf("sleep moved at %s, where it must hold", edge_name));
  endtask

  // ----------------------------------------------------------------------------
  // Input edge
  // ----------------------------------------------------------------------------
  // One input changes at a time. Two at once would race in the request gate or
  // the flip-flop, as they would in silicon. The transistor bench sweeps pd
  // across the clk rise in fine steps.
  task automatic apply(input logic clock, input logic reset_n, input logic power_down,
                       input real hold);
    logic was_sleep;
    logic was_reset;
    logic is_reset;
    int   changed;

    changed = (clock !== clk) + (reset_n !== rst_n) + (power_down !== pd);
    if (changed != 1)
      $fatal(1, "FAIL at %0.3f ns: the bench changes %0d inputs in one edge", $realtime, changed);

    was_sleep      = sleep_expected;
    was_reset      = reference_reset(clk, rst_n, was_sleep);
    sleep_expected = reference_sleep(clk, clock, reset_n, power_down, was_sleep);
    is_reset       = reference_reset(clock, reset_n, sleep_expected);
    edge_name      = $sformatf("clk %b to %b, rst_n %b to %b, pd %b to %b",
                               clk, clock, rst_n, reset_n, pd, power_down);

    order      = order + 1;
    edge_order = order;
    if ((clk === 1'b1 && clock === 1'b0 && reset_n === 1'b1) ||
        (rst_n === 1'b0 && reset_n === 1'b1 && clock === 1'b0))
      open_order = order;
    if ((clk === 1'b0 && clock === 1'b1) || (rst_n === 1'b1 && reset_n === 1'b0))
      close_order = order;
    if (clk === 1'b0 && clock === 1'b1 && reset_n === 1'b1)
      sample_order = order;
    clk   = clock;
    rst_n = reset_n;
    pd    = power_down;
    #(SETTLE);

    check_edge(was_reset, is_reset, was_sleep);
    check_state(is_reset, $sformatf("after %s", edge_name));
    if (sleep_expected === 1'b1)
      check(phi_rst === 1'b1 && phi_int === 1'b0,
            $sformatf("phi_rst %b and phi_int %b in power-down after %s",
                      phi_rst, phi_int, edge_name));
    asleep = sleep_expected === 1'b1;
    #(hold - SETTLE);
    check_state(is_reset, $sformatf("at the end of the phase after %s", edge_name));
  endtask

  task automatic drive(input logic clock, input logic reset_n, input real hold);
    apply(clock, reset_n, pd, hold);
  endtask

  task automatic drive_pd(input logic power_down, input real hold);
    apply(clk, rst_n, power_down, hold);
  endtask

  task automatic run_clock(input int edges, input real half_period);
    repeat (edges) drive(~clk, rst_n, half_period);
  endtask

  // pd edge a random share into the current phase, then the rest of it
  task automatic drive_pd_within(input logic power_down, input real half_period);
    real lead;
    lead = SETTLE + $dist_uniform(seed, 1, 999) * (half_period - 2.0 * SETTLE) / 1000.0;
    #(lead);
    drive_pd(power_down, half_period - lead);
  endtask

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------
  initial begin
    int half;
    int choice;

    // power-up with unknown inputs
    clk   = 1'bx;
    rst_n = 1'bx;
    pd    = 1'bx;
    #(100.0);

    // reset with the clock and pd still unknown
    rst_n = 1'b0;
    #(SETTLE);
    reset_applied = 1'b1;
    check(known({phi_rst, phi_rst_b, phi_int, phi_int_b, sleep, sleep_b}),
          "an output is unknown with rst_n low and clk and pd unknown");
    check_state(1'b1, "with rst_n low and clk and pd unknown");
    #(1000.0);
    check_state(1'b1, "with rst_n low and clk and pd unknown");
    drive_pd(1'b0, 1000.0);

    // reset hold, clock running and stopped
    drive(1'b0, 1'b0, HALF_PERIOD);
    run_clock(20, HALF_PERIOD);
    drive(1'b1, 1'b0, STOPPED);
    drive(1'b0, 1'b0, STOPPED);

    // release with clk low, then run
    drive(1'b0, 1'b1, HALF_PERIOD);
    run_clock(40, HALF_PERIOD);

    // reset applied and released with clk high
    drive(1'b1, 1'b1, HALF_PERIOD);
    drive(1'b1, 1'b0, HALF_PERIOD);
    run_clock(6, HALF_PERIOD);
    drive(1'b1, 1'b1, HALF_PERIOD);
    run_clock(7, HALF_PERIOD);

    // reset applied with clk low, released with clk high
    drive(1'b0, 1'b0, HALF_PERIOD);
    run_clock(3, HALF_PERIOD);
    drive(1'b1, 1'b1, HALF_PERIOD);
    run_clock(11, HALF_PERIOD);

    // clock stopped high and low while running
    drive(1'b1, 1'b1, STOPPED);
    drive(1'b0, 1'b1, STOPPED);

    // entry from the integrate phase, clock stopped and running in power-down
    drive_pd(1'b1, HALF_PERIOD);
    run_clock(9, HALF_PERIOD);
    drive(1'b0, 1'b1, STOPPED);
    drive(1'b1, 1'b1, STOPPED);
    run_clock(5, HALF_PERIOD);

    // exit with clk low, then with clk high
    drive_pd(1'b0, HALF_PERIOD);
    run_clock(6, HALF_PERIOD);
    drive_pd(1'b1, HALF_PERIOD);
    run_clock(3, HALF_PERIOD);
    drive_pd(1'b0, HALF_PERIOD);
    run_clock(5, HALF_PERIOD);

    // entry from the reset phase
    run_clock(1, HALF_PERIOD);
    drive_pd(1'b1, HALF_PERIOD);
    run_clock(6, HALF_PERIOD);

    // pd pulses inside one phase, which no clk rise takes
    drive_pd(1'b0, HALF_PERIOD);
    run_clock(3, HALF_PERIOD);
    drive_pd(1'b1, HALF_PERIOD);
    drive_pd(1'b0, HALF_PERIOD);
    run_clock(1, HALF_PERIOD);
    drive_pd(1'b1, HALF_PERIOD);
    drive_pd(1'b0, HALF_PERIOD);
    run_clock(4, HALF_PERIOD);

    // pd high across one clk rise, so one integrate phase is left out
    run_clock(1, HALF_PERIOD);
    drive_pd(1'b1, HALF_PERIOD);
    drive(1'b1, 1'b1, HALF_PERIOD);
    drive_pd(1'b0, HALF_PERIOD);
    run_clock(5, HALF_PERIOD);

    // rst_n falls in power-down with clk low, released with pd high and clk low
    drive_pd(1'b1, HALF_PERIOD);
    run_clock(4, HALF_PERIOD);
    drive(1'b0, 1'b0, HALF_PERIOD);
    run_clock(4, HALF_PERIOD);
    drive(1'b0, 1'b1, HALF_PERIOD);
    run_clock(4, HALF_PERIOD);

    // rst_n falls in power-down with clk high, released with pd high and clk high
    drive(1'b1, 1'b1, HALF_PERIOD);
    drive(1'b1, 1'b0, HALF_PERIOD);
    run_clock(4, HALF_PERIOD);
    drive(1'b1, 1'b1, HALF_PERIOD);
    run_clock(4, HALF_PERIOD);

    // pd toggled with rst_n low and the clock running, low at the release
    drive(clk, 1'b0, HALF_PERIOD);
    repeat (6) begin
      drive_pd(~pd, HALF_PERIOD / 2.0);
      drive(~clk, 1'b0, HALF_PERIOD / 2.0);
    end
    drive_pd(1'b0, HALF_PERIOD);
    drive(clk, 1'b1, HALF_PERIOD);
    run_clock(6, HALF_PERIOD);

    // random periods, reset pulses and pd edges at random points of a phase
    repeat (RANDOM_EDGES) begin
      half   = $dist_uniform(seed, HALF_MIN, HALF_MAX);
      choice = $dist_uniform(seed, 1, PD_ODDS);
      if (rst_n === 1'b1 && $dist_uniform(seed, 1, RESET_ODDS) == 1)
        drive(clk, 1'b0, half);
      else if (rst_n === 1'b0 && $dist_uniform(seed, 1, RELEASE_ODDS) == 1)
        drive(clk, 1'b1, half);
      else if (choice == 1)
        drive_pd_within(~pd, half);
      else
        drive(~clk, rst_n, half);
    end

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule

`default_nettype wire
