* eupslew quiescent bench: supply current held in reset
* ==============================================================================
* quiescent.sp  idle supply current with rst_n low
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
* Clock held low, reset asserted
* ------------------------------------------------------------------------------
vclk    clk_src 0       0
rclk    clk_src clk     100
vrstn   rstn_src 0      0
rrstn   rstn_src rst_n  1k
vpd     pd      0       0

* ------------------------------------------------------------------------------
* Sensor and loads
* ------------------------------------------------------------------------------
vexc    exc_src 0       0
rexc    exc_src exc     100
csens   exc     in      {csens}
cpar    in      0       {cpar}
xcsa    vdd 0 iref vcm in out clk rst_n pd phi_int eupslew_csa
.include amplifier_wires.sp
cload   out     0       {cload}
cadc    phi_int 0       100f

.control
* The supply ramps up from zero rather than starting from an operating
* point: under mismatch the solver can lose the operating point of the
* clock generator and the loop it closes through the reset switch.
tran 2n 3u uic
meas tran supply_avg avg i(vsup) from=2.5u to=3u
let iq_ua = -supply_avg * 1e6
echo "iq_ua = $&iq_ua"
.endc

.end
