* eupslew noise bench: integrate-phase output noise, a .noise estimate
* ==============================================================================
* noise.sp  output noise of the integrate phase
* ==============================================================================

* ngspice has no periodic noise analysis, so the figure is a .noise estimate
* of the integrate phase with the switch held open. It leaves out the reset
* kT/C and any noise folded by the clock.

.include ../cells/eupslew_csa.spice

* The blocks are placed here rather than through eupslew_csa, to share the
* integrate-phase DC path of the loop bench.
* The macro's wire loads go on the same nets, and those of the clock
* generator's nets, which this bench does not place, on the level each
* holds while the amplifier runs (sleep_b on vdd, the rest on vss).
.include ../build/wires/eupslew_wires.spice
xwires     vdd vss iref vcm in out vss vss vss vss vss phi_rst phi_rst_b vss vdd
+          vbn vcn vcp vrep
+          eupslew_wires

* ------------------------------------------------------------------------------
* Supply, reference and bias level
* ------------------------------------------------------------------------------
vsup       vdd_src    0          {vdd}
rsup       vdd_src    vdd        1
cdec       vdd        0          100p
vground    vss        0          0
iiref      vdd        iref       1u
vvcm       vcm_src    0          dc {vcm} ac 1
rvcm       vcm_src    vcm        1k

* ------------------------------------------------------------------------------
* Reset switch drive, integrate phase
* ------------------------------------------------------------------------------
vrst       rst_src    0          0
rrst       rst_src    phi_rst    1k
vrst_b     rst_b_src  0          {vdd}
rrst_b     rst_b_src  phi_rst_b  1k

* ------------------------------------------------------------------------------
* Sensor
* ------------------------------------------------------------------------------
vexc       exc_src    0          0
rexc       exc_src    exc        100
csens      exc        in         {csens}
cpar       in         0          {cpar}

* ------------------------------------------------------------------------------
* Amplifier and load
* ------------------------------------------------------------------------------
xbias      vdd vss iref vbn vcn vcp vrep vss vdd        eupslew_bias
xota       vdd vss vcm in out vbn vcn vcp vrep vss vdd  eupslew_ota
xfb        vdd vss in out phi_rst phi_rst_b             eupslew_fb
cload      out        0          {cload}

* ------------------------------------------------------------------------------
* Integrate-phase DC path
* ------------------------------------------------------------------------------
* The open switch leaves inn without a DC path, and gate leakage alone would
* move the output by volts. The 1 GH inductor closes the loop at DC only and
* holds the output at inn less the level source.
lhold      out        hold       1G
vlevel     in         hold       0

* ------------------------------------------------------------------------------
* Feedback capacitance of the corner
* ------------------------------------------------------------------------------
xfb_ref    vdd vss ref_in ref_out ref_rst ref_rst_b     eupslew_fb
vref_drive ref_drive  0          dc {vcm} ac 1
rref_drive ref_drive  ref_in     100
vref_hold  ref_out    0          {vcm}
rref_rst   ref_rst    vss        1k
rref_rst_b vdd        ref_rst_b  1k

.csparam vcm_level = {vcm}
.csparam charge    = {vexc * csens}

* KLU breaks .noise in this ngspice, so the sparse solver is forced.
.options sparse

* At ff_hot, with the four blocks extracted, the operating point of the
* reset level failed gmin stepping, and source stepping ended with vbn at
* -1e15 V, where the high-resistance poly resistor that feeds it gives no
* current, and out 160 mV off its level. A starting guess for vbn, about
* its level at every corner, leads the solver to the real operating point,
* which the figure op_error_mv still checks.
.nodeset v(vbn)=0.25

.control
set num_threads=1

* Every analysis starts from an empty plot list and its results are copied to
* the const plot, so a failed run leaves a missing vector, never an old one.

* ------------------------------------------------------------------------------
* Feedback capacitance and output step
* ------------------------------------------------------------------------------
destroy all
ac lin 1 100k 100k
let cf_now = imag(i(vref_hold) / v(ref_in)) / (2 * pi * 100e3)
set plot_cf = $curplot
setplot const
let cf = {$plot_cf}.cf_now
let step = charge / cf
alter @vref_drive[acmag] = 0

* ------------------------------------------------------------------------------
* Reset level
* ------------------------------------------------------------------------------
destroy all
alter vlevel dc = 0
op
set plot_op = $curplot
setplot const
let out_low = {$plot_op}.out

* The integrated noise plot is the current one after the analysis.
destroy all
noise v(out) vvcm dec 40 1k 10meg
set plot_noise = $curplot
setplot const
let noise_low = {$plot_noise}.onoise_total

* ------------------------------------------------------------------------------
* Reset level less the step
* ------------------------------------------------------------------------------
destroy all
alter vlevel dc = $&step
op
set plot_op = $curplot
setplot const
let out_high = {$plot_op}.out

destroy all
noise v(out) vvcm dec 40 1k 10meg
set plot_noise = $curplot
setplot const
let noise_high = {$plot_noise}.onoise_total

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let error_low  = abs(out_low - vcm_level)
let error_high = abs(out_high - (vcm_level - step))
let op_error_mv = 1e3 * (error_low + error_high + abs(error_low - error_high)) / 2
let out_uvrms = 1e6 * (noise_low + noise_high + abs(noise_low - noise_high)) / 2

print op_error_mv
print out_uvrms
.endc

.end
