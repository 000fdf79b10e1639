* ==============================================================================
* clkgen_unknown_cell.spice  clock generator with a cell the view lacks
* ==============================================================================

.subckt eupslew_clkgen vdd vss clk rst_n pd phi_rst phi_rst_b phi_int phi_int_b sleep sleep_b
xrequest      request    clk        rst_n        vdd vss sg13g2_nand2b_1
xparity       phi_rst    request    pd           vdd vss sg13g2_xnor2_1
.ends eupslew_clkgen
