* ==============================================================================
* step_run.sp  amplifier, excitation and runs of the step bench
* ==============================================================================

* Shared by the step bench on the blocks' extractions and its copy on the
* whole extracted macro, which holds its wire loads itself.
.include ../cells/eupslew_csa.spice

.include amplifier_fixture.sp
vpd     pd_src  0       0

* The excitation rises 50 ns after the clock falls and returns 1 us after
* the clock rises, while the reset switch is closed.
vexc    exc_src 0       pulse(0 {vexc} 3.05u 2n 2n {0.5/fclk + 1u - 50n - 2n} {1/fclk})

* ------------------------------------------------------------------------------
* Output range fixture
* ------------------------------------------------------------------------------
* The output is swept from the supply to ground after the initial reset, and
* its current gives the output conductance at every level.
.include range_fixture.sp
vout_range  out_range   0  pwl(0 {vdd} 3u {vdd} 15u 0)

.control
* The supply ramps up from zero inside the initial reset rather than
* starting from an operating point: under mismatch the solver can lose the
* operating point of the clock generator and the loop it closes through the
* reset switch.
tran 1n 15u 0 2n uic
let phi_rst = v(xcsa.phi_rst)
write step.raw v(out) v(phi_int) phi_rst v(exc) v(vdd) i(vsup) v(out_range) i(vout_range)
.endc

