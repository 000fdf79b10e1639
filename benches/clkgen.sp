eupslew clock generator testbench
* ==============================================================================
* clkgen.sp  phase order, gaps, reset hold and supply current
* ==============================================================================

.include ../cells/eupslew_clkgen.spice
.include ../cells/eupslew_fb.spice

vdd         vdd        0  {vdd}

* clock and reset
* rst_n stays low across the first clock rise, so the hold is seen with the
* clock both low and high.
vclk        clk_source 0  pulse(0 {vdd} 0.5u 2n 2n {0.5/fclk - 2n} {1/fclk})
rclk        clk_source clk    1k
vrst        rst_source 0  pwl(0 0 1.5u 0 1.502u {vdd})
rrst        rst_source rst_n  1k
cwire_clk   clk        0  20f
cwire_rst_n rst_n      0  20f

* pd tied low
xclkgen     vdd 0 clk rst_n 0 phi_rst phi_rst_b phi_int phi_int_b sleep sleep_b eupslew_clkgen

* loads
xfb         vdd 0 inn out phi_rst phi_rst_b eupslew_fb
vbias       bias       0  {vcm}
rinn        bias       inn    1k
rout        bias       out    1k
csensor     inn        0  {csens + cpar}
csample     out        0  {cload}
cwire_rst   phi_rst    0  20f
cwire_rst_b phi_rst_b  0  20f
cadc        phi_int    0  100f
cwire_int_b phi_int_b  0  20f
* sleep and sleep_b: switch gates in the OTA and bias generator and their wiring
csleep      sleep      0  45f
csleep_b    sleep_b    0  45f

.csparam half   = {vdd/2}
.csparam high   = {0.9*vdd}
.csparam low    = {0.1*vdd}
.csparam period = {1/fclk}

* The operating point of the cross-coupled phases and their delay chains
* fails at ss_cold unless Newton starts near the reset state, so it is set here.
.nodeset v(phi_rst)={vdd} v(phi_int)=0
.nodeset v(xclkgen.rst_delayed)={vdd} v(xclkgen.int_delayed)=0

.control
set num_threads=1
save clk rst_n phi_rst phi_rst_b phi_int phi_int_b vdd#branch
tran 0.1n 11u 0 5n

* An aborted transient leaves data that meas still reads, so no figure is
* printed unless the run reached its end.
let sim_end = 0
let sim_end = time[length(time) - 1]
if sim_end lt 10.99e-6
  echo "error: transient stopped at $&sim_end s"
else

  * gaps, paired by edge count
  meas tran gap_int_rst1 trig v(phi_int) val=$&half fall=1 targ v(phi_rst) val=$&half rise=1
  meas tran gap_int_rst2 trig v(phi_int) val=$&half fall=2 targ v(phi_rst) val=$&half rise=2
  meas tran gap_rst_int1 trig v(phi_rst) val=$&half fall=1 targ v(phi_int) val=$&half rise=1
  meas tran gap_rst_int2 trig v(phi_rst) val=$&half fall=2 targ v(phi_int) val=$&half rise=2
  meas tran gap_rst_int3 trig v(phi_rst) val=$&half fall=3 targ v(phi_int) val=$&half rise=3
  let gap_int_rst_ns  = 1e9 * (gap_int_rst1 + gap_int_rst2 - abs(gap_int_rst1 - gap_int_rst2)) / 2
  let gap_rst_int_min = (gap_rst_int1 + gap_rst_int2 - abs(gap_rst_int1 - gap_rst_int2)) / 2
  let gap_rst_int_ns  = 1e9 * (gap_rst_int_min + gap_rst_int3 - abs(gap_rst_int_min - gap_rst_int3)) / 2

  * overlap
  let both_high = (v(phi_int) gt half) and (v(phi_rst) gt half)
  meas tran overlap_time integ both_high from=0 to=11u
  let overlap_ns = 1e9 * overlap_time

  * supply current over two whole cycles
  let window_end = 2e-6 + 2 * period
  meas tran supply_current avg i(vdd) from=2u to=$&window_end
  let clkgen_ua = -1e6 * supply_current

  * reset hold
  meas tran release when v(rst_n)=$&half rise=1
  meas tran rst_lowest min v(phi_rst) from=0 to=$&release
  meas tran int_highest max v(phi_int) from=0 to=$&release
  let reset_ok = (rst_lowest gt high) and (int_highest lt low)

  print gap_int_rst_ns
  print gap_rst_int_ns
  print overlap_ns
  print clkgen_ua
  print reset_ok
end
.endc

.end
