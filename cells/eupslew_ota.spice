* ==============================================================================
* eupslew_ota.spice  recycling folded-cascode OTA with nonlinear mirrors
* ==============================================================================

.subckt eupslew_ota vdd vss inp inn out vbn vcn vcp vrep sleep sleep_b

* ------------------------------------------------------------------------------
* Tail and input pair
* ------------------------------------------------------------------------------
xmt   tail vbn  vss  vss sg13_lv_nmos w=28u l=2u  ng=28 ad=5.32p as=5.62p pd=38.6u ps=41.2u  $ 28 unit fingers of the bias diode, 14 uA
xm1a  g3   inp  tail vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p  as=3.4p  pd=10.8u ps=21.4u  $ weak inversion for gm/Id near 25, 3.5 uA a half
xm1b  x1   inp  tail vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p  as=3.4p  pd=10.8u ps=21.4u  $ same as M1A
xm2a  g4   inn  tail vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p  as=3.4p  pd=10.8u ps=21.4u  $ same as M1A
xm2b  x2   inn  tail vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p  as=3.4p  pd=10.8u ps=21.4u  $ same as M1A

* ------------------------------------------------------------------------------
* Nonlinear recycling mirrors, 3:1
* ------------------------------------------------------------------------------
xm3b  n3   g3   vdd  vdd sg13_lv_pmos w=20u l=0.7u ng=2 ad=3.8p  as=6.8p  pd=20.8u ps=41.4u  $ W/L near 30 keeps VSG low for M1A, and the short L cuts the gate charge that holds the boost
xm3c  g3   vrep n3   vdd sg13_lv_pmos w=3.5u l=2u  ng=7 ad=0.74p as=0.74p pd=6.96u ps=6.96u  $ strong inversion: VSG climbs 80 mV at 1.8x and squeezes M3B
xm3a  x2   g3   vdd  vdd sg13_lv_pmos w=60u l=0.7u ng=6 ad=11.4p as=14.4p pd=62.3u ps=82.9u  $ three times M3B
xm4b  n4   g4   vdd  vdd sg13_lv_pmos w=20u l=0.7u ng=2 ad=3.8p  as=6.8p  pd=20.8u ps=41.4u  $ same as M3B
xm4c  g4   vrep n4   vdd sg13_lv_pmos w=3.5u l=2u  ng=7 ad=0.74p as=0.74p pd=6.96u ps=6.96u  $ same as M3C
xm4a  x1   g4   vdd  vdd sg13_lv_pmos w=60u l=0.7u ng=6 ad=11.4p as=14.4p pd=62.3u ps=82.9u  $ same as M3A

* ------------------------------------------------------------------------------
* Output branch
* ------------------------------------------------------------------------------
xm5   y1   vcp  x1   vdd sg13_lv_pmos w=14u l=0.5u ng=2 ad=2.66p as=4.76p pd=14.8u ps=29.4u  $ wide, so the boosted current leaves M4A enough VSD
xm6   out  vcp  x2   vdd sg13_lv_pmos w=14u l=0.5u ng=2 ad=2.66p as=4.76p pd=14.8u ps=29.4u  $ same as M5
xm7   y1   vcn  z1   vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p  as=3.4p  pd=10.8u ps=21.4u  $ wide-swing cascode, weak inversion for a 0.3 V output floor
xm8   out  vcn  z2   vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p  as=3.4p  pd=10.8u ps=21.4u  $ same as M7
xm9   z1   y1   vss  vss sg13_lv_nmos w=10u l=1u   ng=2 ad=1.9p  as=3.4p  pd=10.8u ps=21.4u  $ mirror input, longer L for matching
xm10  z2   y1   vss  vss sg13_lv_nmos w=10u l=1u   ng=2 ad=1.9p  as=3.4p  pd=10.8u ps=21.4u  $ same as M9

* ------------------------------------------------------------------------------
* Power-down switches
* ------------------------------------------------------------------------------
* The mirror gates and y1 park at their rails, and out is held at vss, because
* the tail and the bias lines alone leave them floating between off devices.
xms3  g3   sleep_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ only leakage to hold, and L keeps its own leakage off g3 small
xms4  g4   sleep_b vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ same as MS3
xmsy  y1   sleep   vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ same size
xmso  out  sleep   vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ empties 10 pF in about 0.3 us

.ends eupslew_ota
