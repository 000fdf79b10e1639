* ==============================================================================
* eupslew_bias.spice  OTA bias generator with mirror replica
* ==============================================================================

.subckt eupslew_bias vdd vss iref vbn vcn vcp vrep sleep sleep_b

* ------------------------------------------------------------------------------
* Reference diode
* ------------------------------------------------------------------------------
xmb1  iref iref vss  vss sg13_lv_nmos w=2u   l=2u  ng=2 ad=0.38p  as=0.68p  pd=2.76u ps=5.36u  $ iref of 1 uA in two unit fingers of the tail
xrbn  iref vbn  vss      rhigh        w=0.5u l=20u                                              $ about 55 kOhm, filters the reference into the tail gate

* ------------------------------------------------------------------------------
* PMOS cascode bias
* ------------------------------------------------------------------------------
xmb2  vcp  iref vss  vss sg13_lv_nmos w=1u   l=2u  ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ one unit finger, 0.5 uA
xmp2  vcp  vcp  vdd  vdd sg13_lv_pmos w=0.5u l=4u  ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ narrow diode puts X about 0.2 V below vdd

* ------------------------------------------------------------------------------
* NMOS cascode bias
* ------------------------------------------------------------------------------
xmp3  vcn  vcp  vdd  vdd sg13_lv_pmos w=0.5u l=4u  ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ copy of MP2, 0.5 uA
xmn3  vcn  vcn  vss  vss sg13_lv_nmos w=0.3u l=4.7u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ leaves M10 0.12 to 0.18 V of VDS, which puts the output floor under 0.3 V at ff_hot

* ------------------------------------------------------------------------------
* Mirror replica
* ------------------------------------------------------------------------------
xmb4  vrep iref vss  vss sg13_lv_nmos w=1u   l=2u  ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ one unit finger, 0.5 uA
xm11b n11  vrep vdd  vdd sg13_lv_pmos w=3u   l=7.5u ng=1 ad=1.02p  as=1.02p  pd=6.68u ps=6.68u  $ triode drop sets VSD of M3B at the edge of saturation
xm11c vrep vrep n11  vdd sg13_lv_pmos w=0.5u l=2u  ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ one finger of M3C at its current density

* ------------------------------------------------------------------------------
* Power-down switches
* ------------------------------------------------------------------------------
* iref is pulled to vss, which turns off every NMOS of the generator and,
* through the filter, the tail. A reference left on flows into vss.
xmsr  iref sleep   vss vss sg13_lv_nmos w=1u   l=0.5u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u  $ about 2 kOhm, so a 1 uA reference holds iref at 2 mV
xmsp  vcp  sleep_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ only leakage to hold
xmsn  vcn  sleep   vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ same size
xmsv  vrep sleep_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p  as=0.17p  pd=1.68u ps=1.68u  $ same size

.ends eupslew_bias
