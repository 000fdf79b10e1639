* eupslew step bench: three charge packets after a long reset
* ==============================================================================
* step.sp  integrate step and reset recovery at one corner
* ==============================================================================

.include ../cells/eupslew_csa.spice

* ------------------------------------------------------------------------------
* Supply, reference and bias level
* ------------------------------------------------------------------------------
vsup    vdd_src 0       pulse(0 {vdd} 0 200n 1n 1 2)
rsup    vdd_src vdd     1
cdec    vdd     0       100p
iiref   vdd     iref    1u
vvcm    vcm_src 0       {vcm}
rvcm    vcm_src vcm     1k

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------
* The clock starts high, so the first 3 us are the initial long reset.
vclk    clk_src 0       pulse({vdd} 0 3u 2n 2n {0.5/fclk - 2n} {1/fclk})
rclk    clk_src clk     100
vrstn   rstn_src 0      {vdd}
rrstn   rstn_src rst_n  1k

* ------------------------------------------------------------------------------
* Sensor
* ------------------------------------------------------------------------------
* The excitation rises 50 ns after the clock falls and returns 1 us after
* the clock rises, while the reset switch is closed.
vexc    exc_src 0       pulse(0 {vexc} 3.05u 2n 2n {0.5/fclk + 1u - 50n - 2n} {1/fclk})
rexc    exc_src exc     100
csens   exc     in      {csens}
cpar    in      0       {cpar}

* ------------------------------------------------------------------------------
* Amplifier and ADC load
* ------------------------------------------------------------------------------
xcsa    vdd 0 iref vcm in out clk rst_n phi_int eupslew_csa
cload   out     0       {cload}
cadc    phi_int 0       100f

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

.end
