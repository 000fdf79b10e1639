eupslew clock generator logic view testbench
* ==============================================================================
* clkgen_logic_tb.sp  phases, gaps, reset hold and power-down of the logic view
* ==============================================================================

* supply.spice sets vdd and includes the view of one process.
.include supply.spice

vdd         vdd        0  {vdd}

* ------------------------------------------------------------------------------
* Clock, reset and power-down
* ------------------------------------------------------------------------------
* The 250 kHz clock rises at 0.5 us plus whole periods. rst_n rises at 3 us
* with the clock low, so the first integrate phase starts there. pd is high
* from 19 us to 23 us, which holds the reset phase from the clock rise at
* 20.5 us to the one at 24.5 us.
vclk        clk_source 0  pulse(0 {vdd} 0.5u 1n 1n {2u - 1n} 4u)
rclk        clk_source clk    1k
cwire_clk   clk        0  20f
vrst        rst_source 0  pwl(0 0 3u 0 {3u + 1n} {vdd})
rrst        rst_source rst_n  1k
cwire_rst_n rst_n      0  20f
vpd         pd_source  0  pwl(0 0 19u 0 {19u + 1n} {vdd} 23u {vdd} {23u + 1n} 0)
rpd         pd_source  pd     1k
cwire_pd    pd         0  20f

xclkgen     vdd 0 clk rst_n pd phi_rst phi_rst_b phi_int phi_int_b sleep sleep_b
+           eupslew_clkgen_logic supply={vdd}

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
cload_rst   phi_rst    0  30f
cload_rst_b phi_rst_b  0  30f
cload_int   phi_int    0  100f
cload_int_b phi_int_b  0  45f
cload_sleep sleep      0  45f
cload_sleep_b sleep_b  0  45f

.control
set num_threads=1
set filetype=binary
save clk rst_n pd phi_rst phi_rst_b phi_int phi_int_b sleep sleep_b vdd
tran 0.1n 30u 0 1n
write clkgen_logic_tb.raw
.endc

.end
