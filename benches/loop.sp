* eupslew loop bench: loop gain at the OTA output in both phases
* ==============================================================================
* loop.sp  phase margin of the integrate and reset loops
* ==============================================================================

.include ../cells/eupslew_csa.spice

* The blocks are placed here rather than through eupslew_csa, so the probe can
* sit between the OTA output pin and its loads.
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
vvcm       vcm_src    0          {vcm}
rvcm       vcm_src    vcm        1k

* ------------------------------------------------------------------------------
* Reset switch drive
* ------------------------------------------------------------------------------
* Both start in the integrate phase and are altered for the reset loop.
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
xota       vdd vss vcm in ota_out vbn vcn vcp vrep vss vdd eupslew_ota
xfb        vdd vss in out phi_rst phi_rst_b             eupslew_fb
cload      out        0          {cload}

* ------------------------------------------------------------------------------
* Loop probe
* ------------------------------------------------------------------------------
* Voltage injection from ota_out to out, current injection into ota_out.
vprobe     out        ota_out    dc 0 ac 1
iprobe     0          ota_out    dc 0 ac 0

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
* An unconnected copy of the feedback block with its switch open, driven on
* its inn side and held on its out side, gives the MIM at the cap corner.
xfb_ref    vdd vss ref_in ref_out ref_rst ref_rst_b     eupslew_fb
vref_drive ref_drive  0          dc {vcm} ac 1
rref_drive ref_drive  ref_in     100
vref_hold  ref_out    0          {vcm}
rref_rst   ref_rst    vss        1k
rref_rst_b vdd        ref_rst_b  1k

.csparam vdd_level = {vdd}
.csparam vcm_level = {vcm}
.csparam charge    = {vexc * csens}

.control
set num_threads=1
save v(out) v(ota_out) i(vprobe) v(ref_in) i(vref_hold)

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
* Integrate phase at the reset level
* ------------------------------------------------------------------------------
destroy all
alter vlevel dc = 0
op
set plot_op = $curplot
setplot const
let out_low = {$plot_op}.out

destroy all
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1k 1g
set plot_voltage = $curplot
setplot const
let return_low = {$plot_voltage}.ota_out

* Tian's two-injection loop gain reduces, for this probe, to
* T = -(A + D) / (A + D + 1), where A is v(ota_out) under voltage injection
* and D is -i(vprobe), the current towards out, under current injection.
destroy all
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 1g
let loop_gain = -(return_low - i(vprobe)) / (return_low - i(vprobe) + 1)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
write loop.raw loop_gain
meas ac ugf_low when loop_db=0 fall=1
meas ac phase_low find loop_phase at=ugf_low
let gain_now = loop_db[0]
set plot_loop = $curplot
setplot const
let pm_low     = 180 + {$plot_loop}.phase_low
let ugf_at_low = {$plot_loop}.ugf_low
let gain_low   = {$plot_loop}.gain_now

* ------------------------------------------------------------------------------
* Integrate phase at the reset level less the step
* ------------------------------------------------------------------------------
destroy all
alter vlevel dc = $&step
op
set plot_op = $curplot
setplot const
let out_high = {$plot_op}.out

destroy all
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1k 1g
set plot_voltage = $curplot
setplot const
let return_high = {$plot_voltage}.ota_out

destroy all
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 1g
let loop_gain = -(return_high - i(vprobe)) / (return_high - i(vprobe) + 1)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac ugf_high when loop_db=0 fall=1
meas ac phase_high find loop_phase at=ugf_high
let gain_now = loop_db[0]
set plot_loop = $curplot
setplot const
let pm_high     = 180 + {$plot_loop}.phase_high
let ugf_at_high = {$plot_loop}.ugf_high
let gain_high   = {$plot_loop}.gain_now

* ------------------------------------------------------------------------------
* Reset phase
* ------------------------------------------------------------------------------
destroy all
alter vlevel dc = 0
alter vrst dc = $&vdd_level
alter vrst_b dc = 0
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 40 1k 1g
set plot_voltage = $curplot
setplot const
let return_reset = {$plot_voltage}.ota_out

destroy all
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 1g
let loop_gain = -(return_reset - i(vprobe)) / (return_reset - i(vprobe) + 1)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac ugf_reset when loop_db=0 fall=1
meas ac phase_reset find loop_phase at=ugf_reset
set plot_loop = $curplot
setplot const
let pm_reset     = 180 + {$plot_loop}.phase_reset
let ugf_at_reset = {$plot_loop}.ugf_reset

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let error_low  = abs(out_low - vcm_level)
let error_high = abs(out_high - (vcm_level - step))
let op_error_mv = 1e3 * (error_low + error_high + abs(error_low - error_high)) / 2

let pm_int_deg      = (pm_low + pm_high - abs(pm_low - pm_high)) / 2
let high_is_worse   = pm_high lt pm_low
let ugf_int_mhz     = 1e-6 * (high_is_worse * ugf_at_high + (1 - high_is_worse) * ugf_at_low)
let pm_reset_deg    = pm_reset
let ugf_reset_mhz   = 1e-6 * ugf_at_reset
let dc_loop_gain_db = (gain_low + gain_high - abs(gain_low - gain_high)) / 2

print op_error_mv
print pm_int_deg
print pm_reset_deg
print ugf_int_mhz
print ugf_reset_mhz
print dc_loop_gain_db
.endc

.end
