eupslew range bench: open-loop output range of the OTA
* ==============================================================================
* range.sp  floor and ceiling of the OTA output
* ==============================================================================

.include ../cells/eupslew_csa.spice

* The fixture of the step bench, with its output swept in DC across the supply
.include range_fixture.sp
vout_range  out_range   0  {0.6 + 0}

.dc vout_range 0.02 {vdd - 0.02} 0.5m

.control
run
write range.raw v(out_range) i(vout_range)
.endc

.end
