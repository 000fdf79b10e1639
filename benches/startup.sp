* eupslew start-up bench: first packet after a supply ramp
* ==============================================================================
* startup.sp  first step after power-up against a running start
* ==============================================================================

.include ../cells/eupslew_csa.spice

* ------------------------------------------------------------------------------
* Supply ramp, reference and bias level
* ------------------------------------------------------------------------------
vsup    vdd_src 0       pulse(0 {vdd} 0 2u 1n 1 2)
rsup    vdd_src vdd     1
cdec    vdd     0       100p
iiref   vdd     iref    1u
vvcm    vcm_src 0       {vcm}
rvcm    vcm_src vcm     1k

* ------------------------------------------------------------------------------
* Reset release and clock
* ------------------------------------------------------------------------------
* rst_n is released 1 us after the ramp, the clock falls 2 us later and the
* first packet follows 50 ns after that.
vrstn   rstn_src 0      pulse(0 {vdd} 3u 2n 2n 1 2)
rrstn   rstn_src rst_n  1k
vpd     pd      0       0
vclk    clk_src 0       pulse({vdd} 0 5u 2n 2n {0.5/fclk - 2n} {1/fclk})
rclk    clk_src clk     100

* ------------------------------------------------------------------------------
* Sensor and loads
* ------------------------------------------------------------------------------
vexc    exc_src 0       pulse(0 {vexc} 5.05u 2n 2n {0.5/fclk + 1u - 50n - 2n} {1/fclk})
rexc    exc_src exc     100
csens   exc     in      {csens}
cpar    in      0       {cpar}
xcsa    vdd 0 iref vcm in out clk rst_n pd phi_int eupslew_csa
.include amplifier_wires.sp
cload   out     0       {cload}
cadc    phi_int 0       100f

.control
* ramp run
tran 1n 7.6u 0 2n
let phi_rst = v(xcsa.phi_rst)
write ramp.raw v(out) v(phi_int) phi_rst v(exc) v(vdd) i(vsup)
let supply = v(vdd_src)[length(v(vdd_src)) - 1]

* reference run from the operating point with the supply up
reset
alter @vsup[pulse] = [ $&supply $&supply 0 2u 1n 1 2 ]
tran 1n 7.6u 0 2n
let phi_rst = v(xcsa.phi_rst)
write reference.raw v(out) v(phi_int) phi_rst v(exc) v(vdd) i(vsup)
.endc

.end
