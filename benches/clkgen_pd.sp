eupslew clock generator power-down testbench
* ==============================================================================
* clkgen_pd.sp  pd edges swept across the clock, rst_n in power-down
* ==============================================================================

.include ../cells/eupslew_clkgen.spice

vdd         vdd        0  {vdd}

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* The clock runs at 5 MHz rather than fclk to keep the run short. The
* generator settles within 10 ns of an edge at every corner, so 100 ns half
* periods still give whole phases, and the flip-flop sees the same edges.
* Rise k of the clock source is centred on start + 1 ns + k periods.
.param period   = 200n
.param start    = 100n
.param pd_edge  = 100p

vclk        clk_source 0  pulse(0 {vdd} {start} 2n 2n {period/2 - 2n} {period})
rclk        clk_source clk    1k
cwire_clk   clk        0  20f

* ------------------------------------------------------------------------------
* pd sweep
* ------------------------------------------------------------------------------
* pd is high from the start. rst_n returns a quarter period after rise 0, so
* the generator runs one integrate phase and enters power-down at rise 1.
* Slot n lowers pd at an offset from rise 3n + 2 and raises it at the same
* offset from rise 3n + 3, which lets one integrate phase run between the
* exit and the next entry. The offsets run from just after the clk fall
* before the rise to just before the one after it, in fine steps within 2 ns
* of the rise, where the flip-flop samples. Each edge is centred on its
* offset.
.func pd_off(slot, offset) {start + 1n + (3*slot + 2)*period + offset - pd_edge/2}
.func pd_on(slot, offset)  {start + 1n + (3*slot + 3)*period + offset - pd_edge/2}

* The 11 slots end in power-down by rise 34. rst_n then falls in the clk-low
* half before rise 35, with sleep high, and returns in the clk-high half
* after rise 36, where the run stops 25 ns later.
.param last     = 34

vpd         pd_source  0  pwl(0 {vdd}
+ {pd_off(0, -90n)} {vdd} {pd_off(0, -90n) + pd_edge} 0 {pd_on(0, -90n)} 0 {pd_on(0, -90n) + pd_edge} {vdd}
+ {pd_off(1, -50n)} {vdd} {pd_off(1, -50n) + pd_edge} 0 {pd_on(1, -50n)} 0 {pd_on(1, -50n) + pd_edge} {vdd}
+ {pd_off(2, -2n)} {vdd} {pd_off(2, -2n) + pd_edge} 0 {pd_on(2, -2n)} 0 {pd_on(2, -2n) + pd_edge} {vdd}
+ {pd_off(3, -500p)} {vdd} {pd_off(3, -500p) + pd_edge} 0 {pd_on(3, -500p)} 0 {pd_on(3, -500p) + pd_edge} {vdd}
+ {pd_off(4, -100p)} {vdd} {pd_off(4, -100p) + pd_edge} 0 {pd_on(4, -100p)} 0 {pd_on(4, -100p) + pd_edge} {vdd}
+ {pd_off(5, 0)} {vdd} {pd_off(5, 0) + pd_edge} 0 {pd_on(5, 0)} 0 {pd_on(5, 0) + pd_edge} {vdd}
+ {pd_off(6, 100p)} {vdd} {pd_off(6, 100p) + pd_edge} 0 {pd_on(6, 100p)} 0 {pd_on(6, 100p) + pd_edge} {vdd}
+ {pd_off(7, 500p)} {vdd} {pd_off(7, 500p) + pd_edge} 0 {pd_on(7, 500p)} 0 {pd_on(7, 500p) + pd_edge} {vdd}
+ {pd_off(8, 2n)} {vdd} {pd_off(8, 2n) + pd_edge} 0 {pd_on(8, 2n)} 0 {pd_on(8, 2n) + pd_edge} {vdd}
+ {pd_off(9, 50n)} {vdd} {pd_off(9, 50n) + pd_edge} 0 {pd_on(9, 50n)} 0 {pd_on(9, 50n) + pd_edge} {vdd}
+ {pd_off(10, 90n)} {vdd} {pd_off(10, 90n) + pd_edge} 0 {pd_on(10, 90n)} 0 {pd_on(10, 90n) + pd_edge} {vdd})
rpd         pd_source  pd     1k
cwire_pd    pd         0  20f

vrst        rst_source 0  pwl(0 0 {start + period/4} 0 {start + period/4 + pd_edge} {vdd}
+ {start + (last + 1)*period - period/4} {vdd} {start + (last + 1)*period - period/4 + pd_edge} 0
+ {start + (last + 2)*period + period/4} 0 {start + (last + 2)*period + period/4 + pd_edge} {vdd})
rrst        rst_source rst_n  1k
cwire_rst_n rst_n      0  20f

xclkgen     vdd 0 clk rst_n pd phi_rst phi_rst_b phi_int phi_int_b sleep sleep_b eupslew_clkgen

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The reset switch and its dummies are lumped into the phi_rst loads.
cload_rst     phi_rst    0  30f
cload_rst_b   phi_rst_b  0  30f
cload_int     phi_int    0  100f
cload_int_b   phi_int_b  0  20f
cload_sleep   sleep      0  45f
cload_sleep_b sleep_b    0  45f

* same hints as the clkgen bench, at the reset state that rst_n forces
.nodeset v(phi_rst)={vdd} v(phi_int)=0
.nodeset v(xclkgen.rst_delayed)={vdd} v(xclkgen.int_delayed)=0

.control
set num_threads=1
save clk rst_n phi_rst phi_rst_b phi_int phi_int_b sleep sleep_b vdd
tran 0.1n 7.375u 0 10n

* An aborted transient writes no raw file, so the measurement fails.
let sim_end = 0
let sim_end = time[length(time) - 1]
if sim_end lt 7.374e-6
  echo "error: transient stopped at $&sim_end s"
else
  write clkgen_pd.raw clk rst_n phi_rst phi_rst_b phi_int phi_int_b sleep sleep_b vdd
end
.endc

.end
