rc charge and low-pass for the raw reader tests
* ==============================================================================
* rc_charge.sp  RC charge and low-pass as binary and ASCII raw files
* ==============================================================================

vsup vdd 0 1.2 ac 1
r1   vdd out 10k
c1   out 0 1p ic=0

.control
set num_threads=1
tran 1n 30n uic
write rc_charge_binary.raw v(out) i(vsup)
set filetype=ascii
write rc_charge_ascii.raw v(out) i(vsup)
set filetype=binary
ac dec 5 1e6 1e9
write rc_ac_binary.raw v(out)
set filetype=ascii
write rc_ac_ascii.raw v(out)
.endc

.end
