eupslew bias bench: bias levels and supply current of the bias generator
* ==============================================================================
* bias.sp  operating point of eupslew_bias with its OTA load
* ==============================================================================

.include ../cells/eupslew_csa.spice

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------
* The OTA has its own supply, so the bias generator's current is read alone.
vsup      vdd       0        {vdd}
vsup_ota  vdd_ota   0        {vdd}
iiref     vdd       iref     1u

* ------------------------------------------------------------------------------
* Bias generator and its load, OTA at rest
* ------------------------------------------------------------------------------
vinp      inp_src   0        {vcm}
rinp      inp_src   inp      1k
rinn      inp_src   inn      1k
xbias     vdd 0 iref vbn vcn vcp vrep 0 vdd            eupslew_bias
xota      vdd_ota 0 inp inn out vbn vcn vcp vrep 0 vdd_ota eupslew_ota
vout      out       0        {vcm}

.control
op
let bias_ua = -i(vsup) * 1e6
let vrep_v  = v(vrep)
let vcp_v   = v(vcp)
let vcn_v   = v(vcn)
let vbn_v   = v(vbn)
let iref_v  = v(iref)
print bias_ua vrep_v vcp_v vcn_v vbn_v iref_v
.endc

.end
