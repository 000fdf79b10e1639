eupslew range bench: open-loop output range of the OTA
* ==============================================================================
* range.sp  floor and ceiling of the OTA output
* ==============================================================================

.include ../cells/eupslew_csa.spice

* The same fixture as in the step bench: the OTA and its bias alone, inputs
* at vcm, output held by a source and swept across the supply.
vsup_range  vdd_range   0  {vdd}
iiref_range vdd_range   iref_range  1u
vcm_range   cm_range    0  {vcm}
xbias_range vdd_range 0 iref_range vbn_range vcn_range vcp_range vrep_range  eupslew_bias
xota_range  vdd_range 0 cm_range cm_range out_range vbn_range vcn_range vcp_range vrep_range  eupslew_ota
vout_range  out_range   0  {0.6 + 0}

.dc vout_range 0.02 {vdd - 0.02} 0.5m

.control
run
write range.raw v(out_range) i(vout_range)
.endc

.end
