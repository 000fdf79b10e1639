psrr curves of two known low-passes for the plot tests
* ==============================================================================
* psrr_curves.sp  two supply gains in the form of the psrr bench
* ==============================================================================

vsup   vdd       0     dc 1.2 ac 1

* -32.04 dB with a pole at 200 kHz
ehigh  high_in   0     vdd 0 0.025
rhigh  high_in   high  1k
chigh  high      0     795.775p

* -33.98 dB with a pole at 1 MHz
elow   low_in    0     vdd 0 0.02
rlow   low_in    low   1k
clow   low       0     159.155p

.control
set num_threads=1
ac dec 40 1k 10meg
let supply_gain_low  = v(low) / v(vdd)
let supply_gain_high = v(high) / v(vdd)
write psrr.raw supply_gain_low supply_gain_high
.endc

.end
