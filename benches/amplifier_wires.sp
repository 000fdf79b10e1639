* ==============================================================================
* amplifier_wires.sp  top-level wire loads of the macro on xcsa
* ==============================================================================

* The wire loads are generated from the drawn macro's extraction at build
* time (make gds), so a layout change reaches every bench. Included after
* xcsa by the benches that place the amplifier whole. Supplies, pins and then
* the inner nets in alphabetical order, as eupslew/wires.py writes them.
.include ../build/wires/eupslew_wires.spice

xwires  vdd 0 iref vcm in out clk rst_n pd phi_int
+       xcsa.phi_int_b xcsa.phi_rst xcsa.phi_rst_b xcsa.sleep xcsa.sleep_b
+       xcsa.vbn xcsa.vcn xcsa.vcp xcsa.vrep
+       eupslew_wires
