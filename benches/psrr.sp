* eupslew supply rejection bench: output over the supply in the integrate phase
* ==============================================================================
* psrr.sp  supply rejection of the integrate phase
* ==============================================================================

.include ../cells/eupslew_csa.spice

* The blocks are placed as in the loop bench, with the macro's wire loads on
* the same nets and those of the clock generator's nets on the level each
* holds while the amplifier runs (sleep_b on vdd, the rest on vss).
.include ../build/wires/eupslew_wires.spice
xwires     vdd vss iref vcm in out vss vss vss vss vss phi_rst phi_rst_b vss vdd
+          vbn vcn vcp vrep
+          eupslew_wires

* ------------------------------------------------------------------------------
* Supply, reference and bias level
* ------------------------------------------------------------------------------
* The supply's AC magnitude is set once the feedback capacitance is measured.
vsup       vdd_src    0          dc {vdd} ac 0
rsup       vdd_src    vdd        1
cdec       vdd        0          100p
vground    vss        0          0
iiref      vdd        iref       1u
vvcm       vcm_src    0          {vcm}
rvcm       vcm_src    vcm        1k

* ------------------------------------------------------------------------------
* Reset switch, open
* ------------------------------------------------------------------------------
* phi_rst_b is pulled to vdd, not to a fixed level, so the PMOS gate carries
* the ripple as the clock generator's output stage would.
rrst       phi_rst    vss        1k
rrst_b     vdd        phi_rst_b  1k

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
* As in the loop bench, the 1 GH inductor closes the loop at DC only and
* holds the output at inn less the level source. Its reactance at 1 kHz is
* 40,000 times that of the feedback capacitor.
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

.control
set num_threads=1
save v(out) v(vdd) v(ref_in) i(vref_hold)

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
alter @vsup[acmag] = 1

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
ac dec 40 1k 10meg
let gain_now = v(out) / v(vdd)
set plot_ac = $curplot
setplot const
let curve_low = {$plot_ac}.gain_now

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
ac dec 40 1k 10meg
let supply_gain_low  = curve_low
let supply_gain_high = v(out) / v(vdd)
write psrr.raw supply_gain_low supply_gain_high

* worse of the two levels at each frequency
let db_low   = db(supply_gain_low)
let db_high  = db(supply_gain_high)
let db_worse = (db_low + db_high + abs(db_low - db_high)) / 2
meas ac gain_10k  find db_worse at=10k
meas ac gain_100k find db_worse at=100k
meas ac gain_1m   find db_worse at=1meg
meas ac gain_max  max  db_worse from=1k to=10meg
set plot_ac = $curplot
setplot const
let rejection_10k_db   = -{$plot_ac}.gain_10k
let rejection_100k_db  = -{$plot_ac}.gain_100k
let rejection_1m_db    = -{$plot_ac}.gain_1m
let supply_gain_max_db = {$plot_ac}.gain_max

* ------------------------------------------------------------------------------
* Operating point
* ------------------------------------------------------------------------------
* The loop bench judges its operating point in a row of its own. This bench's
* one row gates nothing, so the run stops with an error and prints no
* rejection figure when the output sits more than 10 mV from its target at
* either level.
let error_low   = abs(out_low - vcm_level)
let error_high  = abs(out_high - (vcm_level - step))
let op_error_mv = 1e3 * (error_low + error_high + abs(error_low - error_high)) / 2
print op_error_mv
if op_error_mv > 10
  echo Error: output operating point off its target by more than 10 mV
  quit 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
print rejection_10k_db
print rejection_100k_db
print rejection_1m_db
print supply_gain_max_db
.endc

.end
