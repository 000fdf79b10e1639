* ==============================================================================
* amplifier_fixture.sp  supply, clock, sensor and load of the amplifier
* ==============================================================================

* Included by the step bench and the model bench, which each add the
* excitation source vexc from exc_src to ground and the source vpd of pd.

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

* Each deck drives pd_src, low unless it powers the amplifier down.
rpd     pd_src  pd      1k

* ------------------------------------------------------------------------------
* Sensor
* ------------------------------------------------------------------------------
rexc    exc_src exc     100
csens   exc     in      {csens}
cpar    in      0       {cpar}

* ------------------------------------------------------------------------------
* Amplifier and ADC load
* ------------------------------------------------------------------------------
xcsa    vdd 0 iref vcm in out clk rst_n pd phi_int eupslew_csa
cload   out     0       {cload}
cadc    phi_int 0       100f
