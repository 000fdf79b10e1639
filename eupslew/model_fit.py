# ==============================================================================
# model_fit.py  OTA model equations and their fit to block simulations
# ==============================================================================

from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from eupslew.raw import read_raw

BOLTZMANN_OVER_CHARGE = 8.617333262e-5     # V/K

# ------------------------------------------------------------------------------
# Characterisation plan
# ------------------------------------------------------------------------------

TRANSFER_LEVELS  = [0.40, 0.55, 0.75]       # output levels of the transfer and mirror sweeps (V)
AC_LEVEL         = 0.55                     # output level of the AC and step runs (V)
TRANSFER_REACH   = 0.30                     # differential input either side of zero (V)
RANGE_MARGIN     = 0.05                     # output sweep stops this far inside the rails (V)
GATE_OFF         = 0.05                     # VSG that holds a mirror off (V)
GATE_LOWEST      = 0.35                     # lowest forced mirror gate level (V)
GATE_STEPS       = 10                       # DC levels of the gate capacitance runs
GATE_HEADROOM    = 0.04                     # lowest of them above the tail at rest (V)
GATE_ABOVE       = 0.04                     # highest of them above rest (V)
DRAIN_ABOVE      = 0.15                     # highest drain level of M2A fitted, above rest (V)
INNER_NETS       = ["g3", "g4", "n3", "n4", "x1", "x2", "y1", "tail"]
BIAS_NETS        = ["vbn", "vcn", "vcp", "vrep"]
STEP_INPUTS      = [0.1, -0.1]              # steps of inn from vcm in the transient run (V)
STEP_HOLD        = 400e-9                   # each step and each return held this long (s)
EDGE             = 2e-9
OUTPUT_BELOW     = 0.50                     # output range judged, below vcm (V)
OUTPUT_ABOVE     = 0.10                     # and above it (V)
RANGE_CURRENT    = 1e-6                     # output sweep points this far from the middle's current are not fitted (A)
CHECK_BAND       = 30e6                     # highest frequency of the AC check (Hz)

# Acceptance: residual against the largest value of the curve
DEVICE_RESIDUAL   = 0.05
OUTPUT_RESIDUAL   = 0.05
CAPACITANCE_RESIDUAL = 0.05
COUPLING_RESIDUAL = 0.10
TRANSFER_RESIDUAL = 0.10
AC_RESIDUAL       = 0.15                    # up to CHECK_BAND, against the low-frequency gm
STEP_RESIDUAL     = 0.06                    # rms, against the largest current of the step run


class ModelError(Exception):
    """A characterisation that cannot be fitted, or a model that misses its check."""


# ------------------------------------------------------------------------------
# Parameters, as in model/eupslew_ota.va
# ------------------------------------------------------------------------------

@dataclass
class Parameters:
    is_pair:      float
    vt_pair:      float
    n_pair:       float
    voffset:      float
    dibl_pair:    float
    itail:        float
    gtail:        float
    vtail_rest:   float
    is_input:     float
    vt_input:     float
    n_input:      float
    is_stackcas:  float
    vt_stackcas:  float
    n_stackcas:   float
    is_mirror:    float
    vt_mirror:    float
    n_mirror:     float
    is_cascode:   float
    vt_cascode:   float
    n_cascode:    float
    is_nmirror:   float
    vt_nmirror:   float
    n_nmirror:    float
    ilimit_nmirror: float
    sharp_nmirror:  float
    gdrive_source: float
    gdrive_sink:  float
    vmid:         float
    vout_low:     float
    vout_high:    float
    imid:         float
    gout_low:     float
    gout_high:    float
    gfloor:       float
    vfloor:       float
    sfloor:       float
    gceiling:     float
    vceiling:     float
    sceiling:     float
    cgate:        float
    cgate_on:     float
    vgate_on:     float
    sgate_on:     float
    cstack:       float
    ccascode:     float
    ccascode_on:  float
    vcascode_on:  float
    scascode_on:  float
    crep_source:  float
    crep_drain:   float
    cgate_fold:   float
    cgate_triode: float
    vgate_triode: float
    sgate_triode: float
    cgate_stack:  float
    cfold:        float
    cnmirror:     float
    ctail:        float
    cin:          float
    cinout:       float
    cout:         float
    iother:       float

    def card(self, name="ota_fit"):
        """ngspice .model line of the compiled Verilog-A module."""
        values = " ".join(f"{field.name}={getattr(self, field.name):.7g}"
                          for field in fields(self))
        return f".model {name} eupslew_ota_va {values}"


# ------------------------------------------------------------------------------
# Physical ranges, as the from ranges of model/eupslew_ota.va
# ------------------------------------------------------------------------------

SPECIFIC   = (1e-12, 1e-2)      # A
THRESHOLD  = (-1.0, 1.5)        # V, from the bulk
SLOPE      = (1.0, 3.0)
LEVEL      = (0.0, 1.4)         # V, a node level inside the supply
KNEE       = (-0.5, 2.0)        # V
SCALE      = (5e-3, 0.5)        # V
STEP_SCALE = (0.02, 0.3)        # V
STEP_AT    = (-1.5, 1.5)        # V, a voltage difference
CAPACITOR  = (0.0, 1e-11)       # F
NODE       = (1e-18, 1e-11)     # F, a node that the transient needs charged
CONDUCTOR  = (0.0, 1e-4)        # S
KNEE_SLOPE = (0.0, 1e-3)        # S

PARAMETER_BOUNDS = {
    "is_pair": SPECIFIC,         "vt_pair": THRESHOLD,        "n_pair": SLOPE,
    "voffset": (-0.05, 0.05),    "dibl_pair": (0.0, 0.5),
    "itail": (1e-7, 1e-4),       "gtail": CONDUCTOR,          "vtail_rest": LEVEL,
    "is_input": SPECIFIC,        "vt_input": THRESHOLD,       "n_input": SLOPE,
    "is_stackcas": SPECIFIC,     "vt_stackcas": THRESHOLD,    "n_stackcas": SLOPE,
    "is_mirror": SPECIFIC,       "vt_mirror": THRESHOLD,      "n_mirror": SLOPE,
    "is_cascode": SPECIFIC,      "vt_cascode": THRESHOLD,     "n_cascode": SLOPE,
    "is_nmirror": SPECIFIC,      "vt_nmirror": THRESHOLD,     "n_nmirror": SLOPE,
    "ilimit_nmirror": (1e-9, 1e-2), "sharp_nmirror": (1.0, 20.0),
    "gdrive_source": (0.0, 20.0), "gdrive_sink": (0.0, 20.0),
    "vmid": LEVEL,               "vout_low": LEVEL,           "vout_high": LEVEL,
    "imid": (-1e-4, 1e-4),       "gout_low": CONDUCTOR,       "gout_high": CONDUCTOR,
    "gfloor": KNEE_SLOPE,        "vfloor": KNEE,              "sfloor": SCALE,
    "gceiling": KNEE_SLOPE,      "vceiling": KNEE,            "sceiling": SCALE,
    "cgate": NODE,               "cgate_on": CAPACITOR,       "vgate_on": STEP_AT,
    "sgate_on": STEP_SCALE,      "cstack": NODE,
    "ccascode": CAPACITOR,       "ccascode_on": CAPACITOR,    "vcascode_on": STEP_AT,
    "scascode_on": STEP_SCALE,
    "crep_source": CAPACITOR,    "crep_drain": CAPACITOR,
    "cgate_fold": CAPACITOR,     "cgate_triode": CAPACITOR,   "vgate_triode": STEP_AT,
    "sgate_triode": STEP_SCALE,  "cgate_stack": CAPACITOR,
    "cfold": NODE,               "cnmirror": NODE,            "ctail": NODE,
    "cin": CAPACITOR,            "cinout": CAPACITOR,         "cout": CAPACITOR,
    # The rest supply current less the modelled branches, so it carries their
    # error and can be slightly negative.
    "iother": (-5e-6, 5e-5),
}


def bounds_of(*names, lower=None, upper=None):
    """Lower and upper bounds of the named parameters, narrowed where the data allow less."""
    low = [PARAMETER_BOUNDS[name][0] for name in names]
    high = [PARAMETER_BOUNDS[name][1] for name in names]
    if lower is not None:
        low = [max(own, given) for own, given in zip(low, lower)]
    if upper is not None:
        high = [min(own, given) for own, given in zip(high, upper)]
    return low, high


def at_bound(name, value):
    """Whether a value sits on a bound of its range (to 0.1%, or a billionth of a range at 0)."""
    span = PARAMETER_BOUNDS[name][1] - PARAMETER_BOUNDS[name][0]
    for bound in PARAMETER_BOUNDS[name]:
        tolerance = 1e-3 * abs(bound) if bound != 0 else 1e-9 * span
        if abs(value - bound) <= tolerance:
            return True
    return False


def checked_bounds(parameters):
    """Names of the parameters left on a bound; a parameter outside its range fails."""
    pinned = []
    for field in fields(parameters):
        value = getattr(parameters, field.name)
        low, high = PARAMETER_BOUNDS[field.name]
        if not low <= value <= high:
            raise ModelError(f"the fitted {field.name} = {value:.4g} lies outside its range "
                             f"[{low:.4g}, {high:.4g}]")
        if at_bound(field.name, value):
            pinned.append(field.name)
    return pinned


# ------------------------------------------------------------------------------
# Device equations
# ------------------------------------------------------------------------------

def thermal_voltage(temperature):
    return BOLTZMANN_OVER_CHARGE * (temperature + 273.15)


def ekv(x):
    """ln(1 + e^x)^2, weak to strong inversion in one curve."""
    soft = np.logaddexp(0, np.asarray(x, dtype=float))
    return soft * soft


def channel(is_, vt, n, gate, source, drain, ut):
    """EKV drain current, forward less reverse, all levels from the bulk."""
    pinch = (np.asarray(gate, float) - vt) / n
    return is_ * (ekv((pinch - source) / (2 * ut)) - ekv((pinch - drain) / (2 * ut)))


def pair_current(is_, vt, n, dibl, gate, source, drain, ut):
    """One half of the input pair, its threshold lowered by the drain (DIBL)."""
    gate = np.asarray(gate, float) + dibl * (np.asarray(drain, float) - source)
    return channel(is_, vt, n, gate, source, drain, ut)


def limited(free, limit, sharp):
    """A current that bends over towards its limit."""
    free = np.asarray(free, float)
    return free / (1 + (np.sqrt(free ** 2 + 1e-30) / limit) ** sharp) ** (1 / sharp)


def nmirror_current(vgs, is_, vt, n, limit, sharp, ut):
    """NMOS output mirror against its gate y1, bending over as M9 leaves saturation.

    The drain is taken at the gate, so the current is zero with y1 at vss.
    """
    return limited(channel(is_, vt, n, vgs, 0.0, vgs, ut), limit, sharp)


def fit_nmirror(vgs, current, ut):
    vgs, current = np.asarray(vgs, float), np.asarray(current, float)
    top = float(current.max())
    start = [top / 10, float(np.median(vgs)) - 0.1, 1.3, 1.2 * top, 2.0]
    names = ["is_nmirror", "vt_nmirror", "n_nmirror", "ilimit_nmirror", "sharp_nmirror"]
    values = fit_device("NMOS mirror", lambda v: nmirror_current(vgs, *v, ut), current, start,
                        *bounds_of(*names))
    return dict(zip(names, values))


def capacitance_step(v, c, con, von, son):
    """A capacitance stepping up from c by con around von, the derivative of its charge."""
    return c + con / (1 + np.exp((von - np.asarray(v, float)) / son))


def conductance_charge(v, vout_low, vout_high, gout_low, gout_high):
    """Integral of the output conductance from vout_low, linear between the window's ends
    and held at its end values outside, so it stays positive wherever both ends are."""
    v = np.asarray(v, dtype=float)
    inside = np.clip(v, vout_low, vout_high) - vout_low
    slope = (gout_high - gout_low) / (vout_high - vout_low)
    return (gout_low * inside + 0.5 * slope * inside ** 2
            + gout_low * np.minimum(v - vout_low, 0.0) + gout_high * np.maximum(v - vout_high, 0.0))


def level_current(vout, vmid, vout_low, vout_high, imid, gout_low, gout_high, gfloor, vfloor,
                  sfloor, gceiling, vceiling, sceiling):
    """Output current at rest against the output level, positive when sourced."""
    v = np.asarray(vout, dtype=float)
    ohmic = (conductance_charge(v, vout_low, vout_high, gout_low, gout_high)
             - conductance_charge(vmid, vout_low, vout_high, gout_low, gout_high))
    return (imid - ohmic
            + gfloor * sfloor * np.logaddexp(0, (vfloor - v) / sfloor)
            - gceiling * sceiling * np.logaddexp(0, (v - vceiling) / sceiling))


GATE_NAMES    = ["cgate", "cgate_on", "vgate_on", "sgate_on"]
FOLD_NAMES    = ["cgate_fold", "cgate_triode", "vgate_triode", "sgate_triode"]
CASCODE_NAMES = ["ccascode", "ccascode_on", "vcascode_on", "scascode_on"]
LEVEL_GIVEN   = ["vmid", "vout_low", "vout_high"]
LEVEL_NAMES   = ["imid", "gout_low", "gout_high", "gfloor", "vfloor", "sfloor", "gceiling",
                 "vceiling", "sceiling"]


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def residual_share(measured, fitted):
    return float(np.max(np.abs(np.asarray(measured) - fitted)) / np.max(np.abs(measured)))


def relative_residual(model, data):
    """Error of a current spanning decades: relative, with a floor at 2% of its largest value."""
    return (model - data) / (np.abs(data) + 0.02 * np.abs(data).max())


def fit_device(name, predict, data, start, lower, upper):
    """Least squares of one device law against its currents, judged on the largest error."""
    data = np.asarray(data, float)
    if data.size < 10:
        raise ModelError(f"the {name} has only {data.size} usable points")
    result = least_squares(lambda values: relative_residual(predict(values), data), start,
                           bounds=(lower, upper), x_scale="jac", max_nfev=4000)
    share = residual_share(data, predict(result.x))

    # The relative residual weighs the small currents of a sweep over decades.
    # Where that leaves the largest error over the acceptance, the fit goes on
    # from there on the error against the largest current, the measure that
    # judges it.
    if np.isfinite(share) and share > DEVICE_RESIDUAL:
        scale = np.abs(data).max()
        result = least_squares(lambda values: (predict(values) - data) / scale, result.x,
                               bounds=(lower, upper), x_scale="jac", max_nfev=4000)
        share = residual_share(data, predict(result.x))
    if not np.isfinite(share) or share > DEVICE_RESIDUAL:
        raise ModelError(f"the {name} fit misses by {share * 100:.1f}% of its largest current")
    return result.x


def fit_channel(name, gate, source, drain, current, ut):
    """EKV law of a device whose terminal levels (from its bulk) and current are known."""
    gate, source, drain, current = (np.asarray(values, float)
                                    for values in (gate, source, drain, current))
    used = current > 0.01 * current.max()
    if current.max() <= 0:
        raise ModelError(f"the {name} carries no current in its sweep")
    top = float(current.max())
    start = [top / 10, float(np.median(gate[used] - source[used])) - 0.05, 1.3]
    lower, upper = zip(SPECIFIC, THRESHOLD, SLOPE)

    def predict(values):
        return channel(*values, gate[used], source[used], drain[used], ut)

    return fit_device(name, predict, current[used], start, list(lower), list(upper))


def fit_level(vout, current, window):
    """Output current against output level at rest, floor and ceiling included.

    The fit is judged inside window, the output levels that the amplifier uses.
    """
    vout, current = np.asarray(vout, float), np.asarray(current, float)
    if vout.size < 20 or not np.all(np.diff(vout) > 0):
        raise ModelError("the output sweep must rise through at least 20 points")
    if not current[0] > 0 > current[-1]:
        raise ModelError(f"the output current does not fall from sourced to sunk across the "
                         f"output range ({current[0] * 1e9:.1f} nA to {current[-1] * 1e9:.1f} nA)")

    vmid = 0.5 * (vout[0] + vout[-1])
    inside = np.abs(current - np.interp(vmid, vout, current)) <= RANGE_CURRENT
    vout, current = vout[inside], current[inside]
    middle = np.abs(vout - vmid) <= 0.25 * (vout[-1] - vout[0])
    slope, intercept = np.polyfit(vout[middle] - vmid, current[middle], 1)
    if slope >= 0:
        raise ModelError(f"the output conductance is not positive ({-slope * 1e6:.3g} uS)")

    start = [intercept, -slope, -slope, -20 * slope, vout[0] + 0.1, 0.05, -20 * slope,
             vout[-1] - 0.1, 0.05]
    # The floor's knee lies below the middle and the ceiling's above it
    lower, upper = bounds_of(*LEVEL_NAMES)
    lower[4], upper[4] = max(lower[4], vout[0] - 0.5), min(upper[4], vmid)
    lower[7], upper[7] = max(lower[7], vmid), min(upper[7], vout[-1] + 0.5)
    start = list(np.clip(start, lower, upper))
    given = (vmid, window[0], window[1])
    scale = np.abs(current) + 0.1 * np.abs(current).max()

    def error(values):
        return (level_current(vout, *given, *values) - current) / scale

    # The knees can lie anywhere in the outer halves of the sweep, so the fit
    # starts from several of them and keeps the best.
    best = None
    for floor in np.linspace(vout[0], 0.5 * (vout[0] + vmid), 4):
        for ceiling in np.linspace(vout[-1], 0.5 * (vout[-1] + vmid), 4):
            start[4], start[7] = floor, ceiling
            result = least_squares(error, start, bounds=(lower, upper), x_scale="jac",
                                   max_nfev=2000)
            if best is None or result.cost < best.cost:
                best = result
    fitted = dict(zip(LEVEL_NAMES, best.x), **dict(zip(LEVEL_GIVEN, given)))
    used = (vout >= window[0]) & (vout <= window[1])
    if used.sum() < 20:
        raise ModelError(f"the output sweep has too few points from {window[0]:.3g} V to "
                         f"{window[1]:.3g} V")
    share = residual_share(current[used], level_current(vout[used], *given, *best.x))
    if share > OUTPUT_RESIDUAL:
        raise ModelError(f"the output current fit misses by {share * 100:.1f}% of its range "
                         f"from {window[0]:.3g} V to {window[1]:.3g} V")
    return fitted


def low_frequency_capacitance(frequency, admittance, what, signed=False):
    """Capacitance from the imaginary part of an admittance at its lowest frequencies."""
    frequency = np.asarray(frequency, float)
    admittance = np.asarray(admittance, complex)
    if frequency.size < 3 or not np.all(np.diff(frequency) > 0):
        raise ModelError(f"the {what} AC run must rise through at least 3 frequencies")
    capacitance = admittance.imag / (2 * np.pi * frequency)
    value = float(np.median(capacitance[:3]))
    if not np.isfinite(value) or (not signed and not value > 0):
        raise ModelError(f"the {what} capacitance reads {value * 1e15:.3g} fF")
    return value


def fit_step(what, names, v, capacitance, residual):
    """A capacitance step against a voltage: floor, step, middle and scale."""
    v, capacitance = np.asarray(v, float), np.asarray(capacitance, float)
    if v.size < 5:
        raise ModelError(f"the {what} needs at least 5 levels")
    scale = np.abs(capacitance).max()
    if not scale > 0:
        raise ModelError(f"the {what} reads zero at every level")
    low, high = float(v.min()), float(v.max())
    lower, upper = bounds_of(*names, lower=[0, 0, low - 0.2, 0], upper=[np.inf, np.inf, high + 0.2, np.inf])
    lower[:2] = [bound / scale for bound in lower[:2]]
    upper[:2] = [min(bound / scale, most) for bound, most in zip(upper[:2], (2, 20))]

    def predict(values):
        return capacitance_step(v, values[0] * scale, values[1] * scale, *values[2:])

    best = None
    for middle in np.linspace(low, high, 5)[1:-1]:
        start = [max(capacitance.min(), 0) / scale, 1.0, middle, 0.04]
        result = least_squares(lambda values: (predict(values) - capacitance) / scale,
                               np.clip(start, lower, upper), bounds=(lower, upper))
        if best is None or result.cost < best.cost:
            best = result
    share = residual_share(capacitance, predict(best.x))
    if share > residual:
        raise ModelError(f"the {what} fit misses by {share * 100:.1f}% of its largest value")
    return best.x[0] * scale, best.x[1] * scale, best.x[2], best.x[3]


# ------------------------------------------------------------------------------
# Characterisation folder
# ------------------------------------------------------------------------------

def sweep(path, *names, analysis="dc"):
    plot = read_raw(path, analysis)
    return [plot.data[:, 0].real] + [plot.vector(name) for name in names]


def rest_levels(folder):
    """Node levels and OTA supply current of the operating point at rest."""
    plot = read_raw(Path(folder) / "rest.raw", "op")
    levels = {node: float(plot.vector(f"v(xota.{node})")[0].real) for node in INNER_NETS}
    levels.update((net, float(plot.vector(f"v({net})")[0].real)) for net in BIAS_NETS)
    levels["supply"] = -float(plot.vector("vsup_ota#branch")[0].real)
    return levels


def gate_levels(rest):
    """Mirror gate levels of the capacitance runs, from above rest down towards the tail."""
    return np.linspace(rest["g4"] + GATE_ABOVE, rest["tail"] + GATE_HEADROOM, GATE_STEPS)


def held_levels(folder, rest):
    """Inner net levels, from the drain sweep, where the OTA puts them at each gate level."""
    others = [node for node in INNER_NETS if node != "g4"]
    gate, *levels = sweep(Path(folder) / "drain.raw",
                          *[f"v(xota.{node})" for node in others])
    order = np.argsort(gate)
    points = []
    for level in gate_levels(rest):
        if not gate.min() - 1e-3 <= level <= gate.max() + 1e-3:
            raise ModelError(f"the drain sweep does not reach g4 = {level:.3f} V")
        point = {"g4": float(level)}
        point.update((node, float(np.interp(level, gate[order], values.real[order])))
                     for node, values in zip(others, levels))
        points.append(point)
    return points


def fit_folder(folder, vdd, vcm, temperature):
    """Model parameters from the raw files of one characterisation (free, forced and held)."""
    folder = Path(folder)
    ut = thermal_voltage(temperature)
    rest = rest_levels(folder)
    fitted = {}

    # Output conductance at rest
    vout, current = sweep(folder / "output.raw", "vout#branch")
    fitted.update(fit_level(vout, current, (vcm - OUTPUT_BELOW, vcm + OUTPUT_ABOVE)))
    level = [fitted[name] for name in LEVEL_GIVEN + LEVEL_NAMES]

    def rest_current(output_level):
        return float(level_current(output_level, *level))

    # Mirror input stack, the pair on its side held off
    gate, _, stack, out_current, n4, x1, y1, tail = sweep(
        folder / f"sink_{TRANSFER_LEVELS.index(AC_LEVEL)}.raw", "vg3#branch", "vg4#branch",
        "vout#branch", "v(xota.n4)", "v(xota.x1)", "v(xota.y1)", "v(xota.tail)")
    vsg = vdd - gate
    above_tail = gate > tail + 0.05
    order = np.argsort(vsg)
    if not np.all(np.diff(vsg[order]) > 0):
        raise ModelError("the mirror gate sweep must rise through distinct levels")

    def measured_stack(vsg_values):
        return np.interp(vsg_values, vsg[order], stack[order])

    flowing = above_tail & (stack > 0.01 * stack.max())
    fitted.update(dict(zip(["is_input", "vt_input", "n_input"], fit_channel(
        "mirror input device", vsg[flowing], 0 * vsg[flowing], vdd - n4[flowing],
        stack[flowing], ut))))
    fitted.update(dict(zip(["is_stackcas", "vt_stackcas", "n_stackcas"], fit_channel(
        "mirror input cascode", np.full(flowing.sum(), vdd - rest["vrep"]),
        vdd - n4[flowing], vsg[flowing], stack[flowing], ut))))

    # Input pair and tail, both mirror gates held at rest
    vinn, pair_g3, pair_g4, pair_tail, pair_x1, pair_x2 = sweep(
        folder / "pair.raw", "vg3#branch", "vg4#branch", "v(xota.tail)", "v(xota.x1)",
        "v(xota.x2)")
    i_m1a = float(measured_stack(vdd - rest["g3"])) - pair_g3
    i_m2a = float(measured_stack(vdd - rest["g4"])) - pair_g4
    # M2A with its drain g4 swept at rest. Only the gate levels that a slew
    # visits are used: far above rest the drain of M2A nears vdd, where DIBL
    # written as a threshold shift overstates its current.
    drain_gate, drain_current, drain_tail = sweep(folder / "drain.raw", "vg4#branch",
                                                  "v(xota.tail)")
    reliable = ((drain_gate > drain_tail + 0.02) & (vdd - drain_gate <= vsg.max())
                & (drain_gate <= rest["g4"] + DRAIN_ABOVE))
    i_drain = measured_stack(vdd - drain_gate[reliable]) - drain_current[reliable]
    count = vinn.size
    gates = np.concatenate([np.full(count, vcm), vinn, np.full(reliable.sum(), vcm)])
    inp_side = np.concatenate([np.ones(count), np.zeros(count + reliable.sum())])
    drains = np.concatenate([np.full(count, rest["g3"]), np.full(count, rest["g4"]),
                             drain_gate[reliable]])
    sources = np.concatenate([pair_tail, pair_tail, drain_tail[reliable]])
    currents = np.concatenate([i_m1a, i_m2a, i_drain])
    if np.polyfit(vinn, i_m2a, 1)[0] <= 0:
        raise ModelError("the inn half of the pair does not take more current as inn rises: "
                         "the input polarity is swapped")
    used = currents > 0.01 * currents.max()

    def pair_of(values):
        return pair_current(*values[:3], values[4], gates + values[3] * inp_side, sources,
                            drains, ut)

    best = None
    for threshold in (0.2, 0.35, 0.5):
        result = least_squares(lambda v: relative_residual(pair_of(v)[used], currents[used]),
                               [currents.max(), threshold, 1.3, 0.0, 0.02],
                               bounds=bounds_of("is_pair", "vt_pair", "n_pair", "voffset", "dibl_pair"),
                               x_scale="jac")
        if best is None or result.cost < best.cost:
            best = result
    share = residual_share(currents[used], pair_of(best.x)[used])
    if share > DEVICE_RESIDUAL:
        raise ModelError(f"the input pair fit misses by {share * 100:.1f}% of its largest current")
    fitted.update(dict(zip(["is_pair", "vt_pair", "n_pair", "voffset", "dibl_pair"], best.x)))
    pair = [fitted[name] for name in ("is_pair", "vt_pair", "n_pair", "dibl_pair")]

    tail_current = (pair_current(*pair, vcm + fitted["voffset"], pair_tail, rest["g3"], ut)
                    + pair_current(*pair, vcm + fitted["voffset"], pair_tail, pair_x1, ut)
                    + pair_current(*pair, vinn, pair_tail, rest["g4"], ut)
                    + pair_current(*pair, vinn, pair_tail, pair_x2, ut))
    slope, intercept = np.polyfit(pair_tail - rest["tail"], tail_current, 1)
    fitted.update(itail=float(intercept), gtail=float(max(slope, 0.0)),
                  vtail_rest=rest["tail"])

    # Mirror output, cascode and NMOS mirror, from the same sweep
    # The sweep starts with g4 near vdd, where M4A, M5 and M6 are all off, so its
    # first point is the output current with neither branch driving it.
    off_end = np.argmax(gate)
    sink = out_current[off_end] - out_current
    i_m1b = pair_current(*pair, vcm + fitted["voffset"], tail, x1, ut)
    conducting = (sink > 0.01 * sink.max()) & above_tail
    if conducting.sum() < 10:
        raise ModelError("the mirror sweep never sinks current from the output")
    mirror = sink + i_m1b
    fitted.update(dict(zip(["is_mirror", "vt_mirror", "n_mirror"], fit_channel(
        "mirror output", vsg[conducting], 0 * vsg[conducting], vdd - x1[conducting],
        mirror[conducting], ut))))
    fitted.update(dict(zip(["is_cascode", "vt_cascode", "n_cascode"], fit_channel(
        "PMOS cascode", np.full(conducting.sum(), vdd - rest["vcp"]), vdd - x1[conducting],
        vdd - y1[conducting], sink[conducting], ut))))
    fitted.update(fit_nmirror(y1[conducting], sink[conducting], ut))

    # Output conductance under drive, from the sinks and the sourcing ends of the
    # transfer sweeps at the three output levels
    sink_ratios, source_ratios, offsets = [], [], []
    for index, output_level in enumerate(TRANSFER_LEVELS):
        level_gate, level_sink = sweep(folder / f"sink_{index}.raw", "vout#branch")
        level_sink = level_sink[np.argmax(level_gate)] - level_sink
        strong = conducting & (level_sink > 0.3 * level_sink.max())
        sink_ratios.append(np.median(level_sink[strong] / sink[strong]))
        vinn_sweep, transfer = sweep(folder / f"transfer_{index}.raw", "vout#branch")
        sourcing = vinn_sweep <= vcm - 0.5 * TRANSFER_REACH
        if sourcing.sum() < 5:
            raise ModelError("the transfer sweep has too few points at full sourcing")
        source_ratios.append(np.median(transfer[sourcing] - rest_current(output_level)))
        offsets.append(output_level - fitted["vmid"])
    offsets = np.array(offsets)
    base = AC_LEVEL - fitted["vmid"]
    index_ac = TRANSFER_LEVELS.index(AC_LEVEL)
    source_ratios = np.array(source_ratios) / source_ratios[index_ac]
    for name, ratios, sign in (("gdrive_sink", sink_ratios, 1), ("gdrive_source", source_ratios, -1)):
        result = least_squares(lambda g: (1 + sign * g[0] * offsets) / (1 + sign * g[0] * base)
                               - np.array(ratios), [0.5], bounds=bounds_of(name))
        fitted[name] = float(result.x[0])

    # Capacitances: every inner net driven in turn with the others held gives
    # its capacitance and its couplings. The couplings that carry a large swing
    # into a mirror gate are kept as capacitors of their own.
    total, coupling = {}, {}
    for node in INNER_NETS:
        frequency, *currents = sweep(
            folder / f"node_{node}.raw", *[f"vnode_{other}#branch" for other in INNER_NETS],
            *[f"vhold_{net}#branch" for net in BIAS_NETS], analysis="ac")
        for other, current in zip(INNER_NETS + BIAS_NETS, currents):
            if other == node:
                total[node] = low_frequency_capacitance(frequency.real, -current, node)
            else:
                coupling[node, other] = low_frequency_capacitance(
                    frequency.real, current, f"{node} to {other}", signed=True)

    # MOS couplings are not reciprocal: a drain swing moves little gate charge.
    # Each coupling is taken as the far net sees it when the near one swings.
    def both(first, second, third, fourth):
        return max(0.5 * (coupling[first, second] + coupling[third, fourth]), 0.0)

    couplings, cascode_couplings = [], []
    for index in range(GATE_STEPS):
        frequency, current, vcp_current = sweep(folder / f"coupling_{index}.raw",
                                                "vnode_g4#branch", "vhold_vcp#branch",
                                                analysis="ac")
        couplings.append(low_frequency_capacitance(frequency.real, current,
                                                   "x1 to g4", signed=True))
        cascode_couplings.append(low_frequency_capacitance(frequency.real, vcp_current,
                                                           "x1 to vcp", signed=True))
    levels = held_levels(folder, rest)
    fitted.update(zip(FOLD_NAMES, fit_step(
        "x1 to g4 coupling", FOLD_NAMES, [level["x1"] - level["g4"] for level in levels], couplings,
        COUPLING_RESIDUAL)))
    fitted.update(zip(CASCODE_NAMES, fit_step(
        "x1 to vcp coupling", CASCODE_NAMES, [level["x1"] - rest["vcp"] for level in levels],
        cascode_couplings, COUPLING_RESIDUAL)))
    cgate_stack = both("n3", "g3", "n4", "g4")
    crep_source = both("n3", "vrep", "n4", "vrep")
    crep_drain = both("g3", "vrep", "g4", "vrep")
    fitted.update(cgate_stack=cgate_stack, crep_source=crep_source,
                  crep_drain=crep_drain,
                  cstack=0.5 * (total["n3"] + total["n4"]) - cgate_stack - crep_source,
                  cfold=0.5 * (total["x1"] + total["x2"])
                  - float(capacitance_step(rest["x1"] - rest["g4"],
                                           *[fitted[name] for name in FOLD_NAMES]))
                  - float(capacitance_step(rest["x1"] - rest["vcp"],
                                           *[fitted[name] for name in CASCODE_NAMES])),
                  cnmirror=total["y1"], ctail=total["tail"])

    # With every other net held, the gate's own charge less the couplings that
    # the model carries as capacitors of their own is its capacitance to ground.
    gate_vsg, gate_capacitances = [], []
    for index, level in enumerate(levels):
        frequency, current = sweep(folder / f"gate_{index}.raw", "vnode_g4#branch",
                                   analysis="ac")
        measured = low_frequency_capacitance(frequency.real, -current, "mirror gate")
        fold = capacitance_step(level["x1"] - level["g4"], *[fitted[name] for name in FOLD_NAMES])
        gate_vsg.append(vdd - level["g4"])
        gate_capacitances.append(measured - float(fold) - cgate_stack - crep_drain)
    fitted.update(zip(GATE_NAMES, fit_step("gate capacitance", GATE_NAMES, gate_vsg, gate_capacitances,
                                           CAPACITANCE_RESIDUAL)))
    for name in ("cstack", "cfold", "cgate"):
        if not fitted[name] > 0:
            raise ModelError(f"the couplings exceed the {name} capacitance")
    fitted.update(terminal_capacitances(folder))

    # Supply current outside the modelled branches
    mirror_rest = [channel(fitted["is_mirror"], fitted["vt_mirror"], fitted["n_mirror"],
                           vdd - rest[gate_node], 0.0, vdd - rest[drain], ut)
                   for gate_node, drain in (("g3", "x2"), ("g4", "x1"))]
    stacks = [measured_stack(vdd - rest[gate_node]) for gate_node in ("g3", "g4")]
    fitted["iother"] = rest["supply"] - float(sum(stacks) + sum(mirror_rest))

    # The rest drive of the branches is already part of the output sweep
    cascode = [fitted[name] for name in ("is_cascode", "vt_cascode", "n_cascode")]
    i_m6 = channel(*cascode, vdd - rest["vcp"], vdd - rest["x2"], 10.0, ut)
    i_m10 = nmirror_current(rest["y1"], *[fitted[name] for name in
                                          ("is_nmirror", "vt_nmirror", "n_nmirror",
                                           "ilimit_nmirror", "sharp_nmirror")], ut)
    drive = float(i_m6 - i_m10)
    fitted["imid"] -= drive
    driven = abs(drive) * (fitted["gdrive_source"] if drive > 0 else fitted["gdrive_sink"])
    for name in ("gout_low", "gout_high"):
        fitted[name] = max(fitted[name] - driven, 0.0)
    parameters = Parameters(**{field.name: float(fitted[field.name])
                               for field in fields(Parameters)})
    checked_bounds(parameters)
    return parameters


def terminal_capacitances(folder):
    """Input, coupling and output capacitances from the two AC runs with the output held.

    input_*: currents into the sources with inn driven (inp and out held);
    output_*: the same with out driven (inp and inn held).
    """
    frequency, input_out, input_inn = sweep(folder / "input_ac.raw", "vout#branch",
                                            "vinn#branch", analysis="ac")
    output_frequency, output_out, output_inn = sweep(folder / "output_ac.raw", "vout#branch",
                                                     "vinn#branch", analysis="ac")
    frequency = frequency.real
    if not np.array_equal(frequency, output_frequency.real):
        raise ModelError("the two AC runs do not share their frequencies")
    omega = 2 * np.pi * frequency
    low = frequency <= frequency[0] * 10
    cinout = float(np.median(output_inn[low].imag / omega[low]))
    if cinout < 0:
        raise ModelError(f"the inn to out capacitance reads negative ({cinout * 1e15:.3g} fF)")
    if np.median(-input_out[low].real) <= 0:
        raise ModelError("the AC output current has the wrong sign for a driven inn")
    cin = float(np.median(-input_inn[low].imag / omega[low])) - cinout
    cout = float(np.median(-output_out[low].imag / omega[low])) - cinout
    if cin < 0 or cout < 0:
        raise ModelError(f"a capacitance reads negative (cin {cin * 1e15:.3g} fF, "
                         f"cout {cout * 1e15:.3g} fF)")
    return {"cin": cin, "cinout": cinout, "cout": cout}
