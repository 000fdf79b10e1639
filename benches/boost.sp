* eupslew boost bench: OTA output current and nonlinear mirror gain
* ==============================================================================
* boost.sp  large-signal output current of the OTA and its bias
* ==============================================================================

.include ../cells/eupslew_csa.spice

* ------------------------------------------------------------------------------
* Supply, reference and inputs
* ------------------------------------------------------------------------------
vsup    vdd     0       {vdd}
iiref   vdd     iref    1u
vinp    inp_src 0       {vcm}
rinp    inp_src inp     1k
vinn    inn_src 0       {vcm}
rinn    inn_src inn     1k

* ------------------------------------------------------------------------------
* Blocks, output held by a source
* ------------------------------------------------------------------------------
xbias   vdd 0 iref vbn vcn vcp vrep 0 vdd         eupslew_bias
xota    vdd 0 inp inn out vbn vcn vcp vrep 0 vdd  eupslew_ota
vout    out     0       {0.6 + 0}

* Extra current drawn from the mirror input M3B. With both inputs at vcm it
* adds to the 3.5 uA of M1A, and M3A's change reaches the output alone.
imirror xota.g3 0       0

.control

* ------------------------------------------------------------------------------
* Output current against differential input
* ------------------------------------------------------------------------------
* inn moves and inp stays at vcm, as in the amplifier. A positive current
* is sourced into out.
dc vinn 0.45 1.05 2m
write boost.raw i(vout)
let iout = i(vout)
let vid = v(inp_src) - v(inn_src)
meas dc isource_94mv find iout when vid=0.094
meas dc isource_66mv find iout when vid=0.066
meas dc isource_30mv find iout when vid=0.030
meas dc isink_30mv   find iout when vid=-0.030
meas dc isink_66mv   find iout when vid=-0.066
meas dc isink_94mv   find iout when vid=-0.094
let isource_94mv_ua = isource_94mv * 1e6
let isource_66mv_ua = isource_66mv * 1e6
let isource_30mv_ua = isource_30mv * 1e6
let isink_30mv_ua   = -isink_30mv * 1e6
let isink_66mv_ua   = -isink_66mv * 1e6
let isink_94mv_ua   = -isink_94mv * 1e6
echo "isource_94mv_ua = $&isource_94mv_ua"
echo "isource_66mv_ua = $&isource_66mv_ua"
echo "isource_30mv_ua = $&isource_30mv_ua"
echo "isink_30mv_ua = $&isink_30mv_ua"
echo "isink_66mv_ua = $&isink_66mv_ua"
echo "isink_94mv_ua = $&isink_94mv_ua"

* ------------------------------------------------------------------------------
* Sourced current at full imbalance, output low and high
* ------------------------------------------------------------------------------
alter vout dc=0.45
dc vinn 0.44 0.46 10m
meas dc isource_full find i(vout) at=0.45
let isource_full_ua = isource_full * 1e6
echo "isource_full_ua = $&isource_full_ua"
alter vout dc=0.7
dc vinn 0.44 0.46 10m
meas dc isource_full find i(vout) at=0.45
let isource_full_ua = isource_full * 1e6
echo "isource_full_ua = $&isource_full_ua"

* ------------------------------------------------------------------------------
* Nonlinear mirror gain, 1 to 2.2 times the rest input
* ------------------------------------------------------------------------------
* The rest input is half the tail, 3.5 uA. Only M3A's current moves with the
* extra input, so the rise of the output current is the rise of the mirror
* output. The boost is that rise over three times the rise of the input.
alter vout dc=0.6
dc imirror 0 4.2u 0.35u
let mirror_rise = i(vout) - i(vout)[0]
let input_rise  = 0.35u * vector(length(mirror_rise))
* sweep points 4, 8 and 12 are 1.4, 1.8 and 2.2 times the rest input
let mirror_rise_1p4_ua = mirror_rise[4] * 1e6
let mirror_rise_1p8_ua = mirror_rise[8] * 1e6
let mirror_rise_2p2_ua = mirror_rise[12] * 1e6
let mirror_boost_1p4 = mirror_rise[4] / (3 * input_rise[4])
let mirror_boost_1p8 = mirror_rise[8] / (3 * input_rise[8])
let mirror_boost_2p2 = mirror_rise[12] / (3 * input_rise[12])
echo "mirror_rise_1p4_ua = $&mirror_rise_1p4_ua"
echo "mirror_rise_1p8_ua = $&mirror_rise_1p8_ua"
echo "mirror_rise_2p2_ua = $&mirror_rise_2p2_ua"
echo "mirror_boost_1p4 = $&mirror_boost_1p4"
echo "mirror_boost_1p8 = $&mirror_boost_1p8"
echo "mirror_boost_2p2 = $&mirror_boost_2p2"
.endc

.end
