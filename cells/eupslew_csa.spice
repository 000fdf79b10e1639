* ==============================================================================
* eupslew_csa.spice  charge-sensitive amplifier macro
* ==============================================================================

.include eupslew_ota.spice
.include eupslew_bias.spice
.include eupslew_fb.spice
.include eupslew_clkgen.spice

.subckt eupslew_csa vdd vss iref vcm in out clk rst_n pd phi_int

xclkgen vdd vss clk rst_n pd phi_rst phi_rst_b phi_int phi_int_b sleep sleep_b eupslew_clkgen
xbias   vdd vss iref vbn vcn vcp vrep sleep sleep_b                          eupslew_bias
xota    vdd vss vcm in out vbn vcn vcp vrep sleep sleep_b                    eupslew_ota
xfb     vdd vss in out phi_rst phi_rst_b                                     eupslew_fb

.ends eupslew_csa
