* ==============================================================================
* eupslew_clkgen.spice  two-phase non-overlapping clock generator
* ==============================================================================

.subckt eupslew_clkgen vdd vss clk rst_n pd phi_rst phi_rst_b phi_int phi_int_b sleep sleep_b

* reset request
xrequest      request    clk        rst_n        vdd vss sg13g2_nand2b_1       $ clk or not rst_n, so rst_n low forces the reset phase
xrequest_b    request_b  request    sleep        vdd vss sg13g2_nor2_1         $ sleep high keeps the reset phase requested

* power-down
* The flip-flop is clocked by request rather than clk, so sleep changes only
* once the reset phase is already requested and request_b cannot pulse high.
xsleep        sleep      sleep_b    request      pd rst_n vdd vss sg13g2_dfrbp_1  $ sleep and sleep_b, about 45 fF each

* cross-coupled phases
xrst_nor      rst_raw    request_b  int_delayed  vdd vss sg13g2_nor2_1
xint_nor      int_raw    request    rst_delayed  vdd vss sg13g2_nor2_1

* output drivers
xrst_buffer   phi_rst    rst_raw                 vdd vss sg13g2_buf_1          $ switch and dummy gates, about 30 fF with wiring
xrst_inverter phi_rst_b  rst_raw                 vdd vss sg13g2_inv_1          $ same load, one stage less than xrst_buffer
xint_buffer   phi_int    int_raw                 vdd vss sg13g2_buf_2          $ 100 fF of ADC input and wiring
xint_inverter phi_int_b  int_raw                 vdd vss sg13g2_inv_1

* phi_int to phi_rst delay
xdelay_int1   int_delay1  phi_int                vdd vss sg13g2_dlygate4sd3_1  $ slowest cell; nine give 2.4 ns at ff_cold, counted from the phi_int pin
xdelay_int2   int_delay2  int_delay1             vdd vss sg13g2_dlygate4sd3_1
xdelay_int3   int_delay3  int_delay2             vdd vss sg13g2_dlygate4sd3_1
xdelay_int4   int_delay4  int_delay3             vdd vss sg13g2_dlygate4sd3_1
xdelay_int5   int_delay5  int_delay4             vdd vss sg13g2_dlygate4sd3_1
xdelay_int6   int_delay6  int_delay5             vdd vss sg13g2_dlygate4sd3_1
xdelay_int7   int_delay7  int_delay6             vdd vss sg13g2_dlygate4sd3_1
xdelay_int8   int_delay8  int_delay7             vdd vss sg13g2_dlygate4sd3_1
xdelay_int9   int_delayed int_delay8             vdd vss sg13g2_dlygate4sd3_1

* phi_rst to phi_int delay
xdelay_rst    rst_delayed phi_rst                vdd vss sg13g2_dlygate4sd3_1  $ one cell keeps the phases apart, and each cell costs about 24 nA at ff_hot

.ends eupslew_clkgen
