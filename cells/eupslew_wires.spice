* ==============================================================================
* eupslew_wires.spice  estimated wire loads between and of undrawn blocks
* ==============================================================================

* Included inside eupslew_csa, so the hierarchical names below resolve to the
* nets of its instances.

* ------------------------------------------------------------------------------
* Wiring between the blocks
* ------------------------------------------------------------------------------
* The OTA and the bias generator are drawn and extracted, so only the wires
* that join the blocks at the top level are estimated here.
cw_in        in         vss  5f
cw_out       out        vss  10f
cw_vbn       vbn        vss  5f
cw_vcn       vcn        vss  5f
cw_vcp       vcp        vss  5f
cw_vrep      vrep       vss  5f

* ------------------------------------------------------------------------------
* Reset switch drive
* ------------------------------------------------------------------------------
cw_phi_rst   phi_rst    vss  10f
cw_phi_rst_b phi_rst_b  vss  10f
