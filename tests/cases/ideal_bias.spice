* ==============================================================================
* ideal_bias.spice  bias generator of ideal sources at the 1.2 V levels
* ==============================================================================

* The held deck forces the bias nets as well, so each source drives its net
* through a resistor to avoid a loop of voltage sources.
.subckt eupslew_bias vdd vss iref vbn vcn vcp vrep sleep sleep_b
riref  iref  vss   100k
vbn    bn    vss   dc 0.2865
vcn    cn    vss   dc 0.4441
vcp    cp    vss   dc 0.5574
vrep   rep   vss   dc 0.5723
rbn    bn    vbn   1k
rcn    cn    vcn   1k
rcp    cp    vcp   1k
rrep   rep   vrep  1k
.ends eupslew_bias
