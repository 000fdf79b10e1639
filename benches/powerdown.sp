* eupslew power-down bench: supply current with pd high, then wake-up
* ==============================================================================
* powerdown.sp  power-down current, output level and wake-up
* ==============================================================================

.include ../cells/eupslew_csa.spice

* ------------------------------------------------------------------------------
* Supply, reference and bias level
* ------------------------------------------------------------------------------
* The reference has a supply of its own, so i(vsup) is the amplifier's alone.
vsup    vdd_src 0       pulse(0 {vdd} 0 200n 1n 1 2)
rsup    vdd_src vdd     1
cdec    vdd     0       100p
vrefsup ref_sup 0       {vdd}
iiref   ref_sup iref    1u
vvcm    vcm_src 0       {vcm}
rvcm    vcm_src vcm     1k

* ------------------------------------------------------------------------------
* Clock, reset and power-down
* ------------------------------------------------------------------------------
* After the initial reset, pd rises in the middle of the third integrate
* phase and falls in the middle of the reset phase three cycles later.
vclk    clk_src 0       pulse({vdd} 0 3u 2n 2n {0.5/fclk - 2n} {1/fclk})
rclk    clk_src clk     100
vrstn   rstn_src 0      {vdd}
rrstn   rstn_src rst_n  1k
vpd     pd_src  0       pwl(0 0 {3u + 2.25/fclk} 0 {3u + 2.25/fclk + 2n} {vdd}
+                           {3u + 5.75/fclk} {vdd} {3u + 5.75/fclk + 2n} 0)
rpd     pd_src  pd      1k

* ------------------------------------------------------------------------------
* Sensor
* ------------------------------------------------------------------------------
* The excitation steps as in the step bench and stops while the amplifier is
* powered down.
vpulse  exc_pulse 0     pulse(0 {vexc} 3.05u 2n 2n {0.5/fclk + 1u - 50n - 2n} {1/fclk})
vgate   exc_gate  0     pwl(0 1 {3u + 2.875/fclk} 1 {3u + 2.875/fclk + 2n} 0
+                           {3u + 6.875/fclk} 0 {3u + 6.875/fclk + 2n} 1)
bexc    exc_src 0       v = v(exc_pulse) * v(exc_gate)
rexc    exc_src exc     100
csens   exc     in      {csens}
cpar    in      0       {cpar}

* ------------------------------------------------------------------------------
* Amplifier and ADC load
* ------------------------------------------------------------------------------
xcsa    vdd 0 iref vcm in out clk rst_n pd phi_int eupslew_csa
.include amplifier_wires.sp
cload   out     0       {cload}
cadc    phi_int 0       100f

.control
* Two steps after the wake-up, 3 us + 8.55 / fclk at 250 kHz
tran 1n 37.2u 0 2n uic
let phi_rst = v(xcsa.phi_rst)
write powerdown.raw v(out) v(phi_int) phi_rst v(exc) v(vdd) v(clk) v(pd) i(vsup) i(vrefsup)
.endc

.end
