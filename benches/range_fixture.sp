* ==============================================================================
* range_fixture.sp  open-loop OTA and bias of the range measurements
* ==============================================================================

* Included by the step and range benches, which each add the source vout_range
* that holds and sweeps out_range. The copy has its own supply, so the
* amplifier's supply current is not touched.
vsup_range  vdd_range   0  {vdd}
iiref_range vdd_range   iref_range  1u
vcm_range   cm_range    0  {vcm}
xbias_range vdd_range 0 iref_range vbn_range vcn_range vcp_range vrep_range 0 vdd_range  eupslew_bias
xota_range  vdd_range 0 cm_range cm_range out_range vbn_range vcn_range vcp_range vrep_range 0 vdd_range  eupslew_ota
