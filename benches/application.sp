* eupslew application bench: three charge packets into the ADC's track-and-hold
* ==============================================================================
* application.sp  integrate step with the SAR ADC's track-and-hold on out
* ==============================================================================

.include ../cells/eupslew_csa.spice

.include amplifier_fixture.sp
.include amplifier_wires.sp
vpd     pd_src  0       0

* The excitation rises 50 ns after the clock falls and returns 1 us after
* the clock rises, while the reset switch is closed.
vexc    exc_src 0       pulse(0 {vexc} 3.05u 2n 2n {0.5/fclk + 1u - 50n - 2n} {1/fclk})

* ------------------------------------------------------------------------------
* ADC track-and-hold
* ------------------------------------------------------------------------------
* Sampling switch, closed while phi_int is high
xsample_n  out        phi_int    hold  0    sg13_lv_nmos  w=10u  l=0.13u  ng=2
+          ad=1.9p    as=3.4p    pd=10.76u  ps=21.36u
xsample_p  out        phi_int_b  hold  vdd  sg13_lv_pmos  w=20u  l=0.13u  ng=4
+          ad=3.8p    as=5.3p    pd=21.52u  ps=32.12u
xinvert_n  phi_int_b  phi_int    0     0    sg13_lv_nmos  w=1u   l=0.13u  ng=1
+          ad=0.34p   as=0.34p   pd=2.68u   ps=2.68u
xinvert_p  phi_int_b  phi_int    vdd   vdd  sg13_lv_pmos  w=2u   l=0.13u  ng=1
+          ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u

* Sampling capacitor, ten 1 pF units
xhold0     hold  0  cap_cmim  w=25.765u  l=25.765u
xhold1     hold  0  cap_cmim  w=25.765u  l=25.765u
xhold2     hold  0  cap_cmim  w=25.765u  l=25.765u
xhold3     hold  0  cap_cmim  w=25.765u  l=25.765u
xhold4     hold  0  cap_cmim  w=25.765u  l=25.765u
xhold5     hold  0  cap_cmim  w=25.765u  l=25.765u
xhold6     hold  0  cap_cmim  w=25.765u  l=25.765u
xhold7     hold  0  cap_cmim  w=25.765u  l=25.765u
xhold8     hold  0  cap_cmim  w=25.765u  l=25.765u
xhold9     hold  0  cap_cmim  w=25.765u  l=25.765u

* Conversion switch
* The SAR's sequencer runs from clk and leaves the capacitor discharged at the
* end of each conversion, so every sample starts from 0 V and the amplifier
* takes the whole 0.75 V kick when phi_int rises. The pulse ends 100 ns
* before the clock falls, ahead of the sampling switch closing.
xconvert   hold       convert    0     0    sg13_lv_nmos  w=2u   l=0.13u  ng=1
+          ad=0.68p   as=0.68p   pd=4.68u   ps=4.68u
vconvert   convert    0          pulse(0 {vdd} {3u + 0.5/fclk + 100n} 2n 2n {0.5/fclk - 200n - 2n} {1/fclk})

.control
* The fixture's cload stands for the ADC's sampling capacitor, which the
* track-and-hold replaces, so it is set to zero before the run.
alter cload 0

* The supply ramps up from zero inside the initial reset, as in the step
* bench, so the sampling capacitor starts from 0 V like after a conversion.
tran 1n 15u 0 2n uic
let phi_rst = v(xcsa.phi_rst)
write application.raw v(out) v(phi_int) phi_rst v(exc) v(vdd)
.endc

.end
