* ==============================================================================
* clkgen_unparsed_line.spice  clock generator with a resistor among its cells
* ==============================================================================

.subckt eupslew_clkgen vdd vss clk rst_n pd phi_rst phi_rst_b phi_int phi_int_b sleep sleep_b
xrequest      request    clk        rst_n        vdd vss sg13g2_nand2b_1
rdummy        request    vss        1k
.ends eupslew_clkgen
