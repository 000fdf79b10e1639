* coupling.spice  extracted-style netlist with known inn to out capacitance
* eupslew_ota holds 1.5 fF + 250 aF + 0.3e-15 F = 2.05 fF between inn and out,
* written in both node orders. The other cell's capacitors must not count.

.subckt other inn out vss
C1 inn out 1p
.ends other

.subckt eupslew_ota vdd vss inp inn out
X1 tail inn x2 vss sg13_lv_nmos w=5u l=0.5u
X2 out vcn z2 vss sg13_lv_nmos w=5u
+ l=0.5u
Cw1 inn out 1.5f
Cw2 out inn 250a
Cw3 INN OUT 0.3e-15
Cw4 inn vss 1.6f
Cw5 out vss 40f
Cw6 inp out 9f
.ends eupslew_ota
