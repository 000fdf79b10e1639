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
  localparam int  RANDOM_EDGES  = 1000;
  localparam int  RESET_ODDS    = 25;
  localparam int  RELEASE_ODDS  = 4;
  localparam int  CHANGE_LIMIT  = 1000;

  // ----------------------------------------------------------------------------
  // Design under test
  // ----------------------------------------------------------------------------
  logic clk;
  logic rst_n;
  wire  phi_rst;
  wire  phi_rst_b;
  wire  phi_int;
  wire  phi_int_b;

  eupslew_clkgen dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .phi_rst   (phi_rst),
    .phi_rst_b (phi_rst_b),
    .phi_int   (phi_int),
    .phi_int_b (phi_int_b)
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

  real change_time = -1.0;
  int  changes     = 0;

  // Icarus 13 reports some known concatenations as unknown in $isunknown, so
  // the reduction XOR is used instead.
  function automatic bit known(input logic [3:0] value);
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
  // The reset phase follows clk high and is held by rst_n low. The integrate
  // phase is its complement once both have settled.
  function automatic logic reference_reset(input logic clock, input logic reset_n);
    return clock | ~reset_n;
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

  // overlap
  always @(phi_rst or phi_int)
    check(!(phi_rst === 1'b1 && phi_int === 1'b1), "phi_rst and phi_int are both high");

  // unknown outputs once reset is applied
  always @(phi_rst or phi_rst_b or phi_int or phi_int_b)
    if (reset_applied)
      check(known({phi_rst, phi_rst_b, phi_int, phi_int_b}),
            $sformatf("unknown output: phi_rst %b, phi_rst_b %b, phi_int %b, phi_int_b %b",
                      phi_rst, phi_rst_b, phi_int, phi_int_b));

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
    check(phi_rst === reset_phase,
          $sformatf("phi_rst is %b, expected %b %s", phi_rst, reset_phase, when));
    check(phi_int === ~reset_phase,
          $sformatf("phi_int is %b, expected %b %s", phi_int, ~reset_phase, when));
    check(known(phi_rst) && phi_rst_b === ~phi_rst,
          $sformatf("phi_rst_b is %b with phi_rst %b %s", phi_rst_b, phi_rst, when));
    check(known(phi_int) && phi_int_b === ~phi_int,
          $sformatf("phi_int_b is %b with phi_int %b %s", phi_int_b, phi_int, when));
  endtask

  task automatic check_edge(input logic was_reset, input logic is_reset, input string edge_name);
    if (was_reset === is_reset)
      check(last_phase_order < edge_order,
            $sformatf("a phase moved at %s, where both must hold", edge_name));
    else if (is_reset)
      check(int_fall_order > edge_order && rst_rise_order > int_fall_order,
            $sformatf("phi_int did not fall before phi_rst rose at %s", edge_name));
    else
      check(rst_fall_order > edge_order && int_rise_order > rst_fall_order,
            $sformatf("phi_rst did not fall before phi_int rose at %s", edge_name));
  endtask

  // ----------------------------------------------------------------------------
  // Input edge
  // ----------------------------------------------------------------------------
  // One input changes at a time. Both at once would race in the request gate,
  // as they would in silicon.
  task automatic drive(input logic clock, input logic reset_n, input real hold);
    logic  was_reset;
    logic  is_reset;
    string edge_name;

    was_reset = reference_reset(clk, rst_n);
    is_reset  = reference_reset(clock, reset_n);
    edge_name = $sformatf("clk %b to %b with rst_n %b to %b", clk, clock, rst_n, reset_n);

    order      = order + 1;
    edge_order = order;
    clk        = clock;
    rst_n      = reset_n;
    #(SETTLE);

    check_edge(was_reset, is_reset, edge_name);
    check_state(is_reset, $sformatf("after %s", edge_name));
    #(hold - SETTLE);
    check_state(is_reset, $sformatf("at the end of the phase after %s", edge_name));
  endtask

  task automatic run_clock(input int edges, input real half_period);
    repeat (edges) drive(~clk, rst_n, half_period);
  endtask

  // ----------------------------------------------------------------------------
  // Stimulus
  // ----------------------------------------------------------------------------
  initial begin
    int half;

    // power-up with unknown inputs
    clk   = 1'bx;
    rst_n = 1'bx;
    #(100.0);

    // reset with the clock still unknown
    rst_n = 1'b0;
    #(SETTLE);
    reset_applied = 1'b1;
    check(known({phi_rst, phi_rst_b, phi_int, phi_int_b}),
          "an output is unknown with rst_n low and clk unknown");
    check_state(1'b1, "with rst_n low and clk unknown");
    #(1000.0);
    check_state(1'b1, "with rst_n low and clk unknown");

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

    // random periods and reset pulses
    repeat (RANDOM_EDGES) begin
      half = $dist_uniform(seed, HALF_MIN, HALF_MAX);
      if (rst_n === 1'b1 && $dist_uniform(seed, 1, RESET_ODDS) == 1)
        drive(clk, 1'b0, half);
      else if (rst_n === 1'b0 && $dist_uniform(seed, 1, RELEASE_ODDS) == 1)
        drive(clk, 1'b1, half);
      else
        drive(~clk, rst_n, half);
    end

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule

`default_nettype wire
