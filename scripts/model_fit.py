# ----------------------------------------------------------------------------
# model_fit.py    Model parameters from block runs at one corner
# ----------------------------------------------------------------------------
import cmath
import collections
import math
import os
import re
import subprocess
from concurrent import futures

import numpy as np
from scipy import optimize

import mixmeas

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL_OSDI = os.path.join(ROOT, "build", "model", "mixer.osdi")
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

LO_STEERED = 0.3            # differential LO source held at its peak
LO_HZ = 2.400e9
RF_HZ = 2.402e9
IF_LOAD = 1e-12             # per IF pin, in supplies.inc
STEER_COUNT = 37            # static LO states of the source, 20 mV apart
STEER_FIRST = -0.36
STEER_STEP = 0.02
GM_SPAN = 0.025             # widest pin span of the transconductor fit
POLE_BAND = (10e6, 200e6)   # output capacitance read here, below the fold poles

# running-LO block runs: the conv bench's LO and RF level, 20 uA per fold node
RUN_LO_AMPLITUDE = 0.3
RUN_RF_AMPLITUDE = 11e-3
TEST_CURRENT = 20e-6
Plan = collections.namedtuple("Plan", "label rf_hz if_hz settle window")
SHORT = Plan("short", 2.420e9, 20e6, 20e-9, 50e-9)
FULL = Plan("full", RF_HZ, 2e6, 0.1e-6, 0.5e-6)

SCHEMATIC_INSTANCE = re.compile(r"^\s*x(gm|quad|fold|cmfb|bias)\s", re.IGNORECASE | re.MULTILINE)
# a singular matrix warning at the operating point names the floating gates of
# the extracted dummies, and gmin stepping settles it, so it is not an error
SIMULATION_ERROR = re.compile(
    r"^(error|.*\berror:|.*timestep too small|.*no convergence)",
    re.IGNORECASE | re.MULTILINE)

# model card order, with the name and scale each is printed in
PARAMETERS = [
    ("v_rf", "v_rf_v", 1), ("r_rf", "r_rf_kohm", 1e-3), ("c_rf", "c_rf_ff", 1e15),
    ("v_lo", "v_lo_v", 1), ("r_lo", "r_lo_kohm", 1e-3), ("c_lo", "c_lo_ff", 1e15),
    ("gm1", "gm1_ms", 1e3), ("gm2", "gm2_ma_v2", 1e3), ("gm3", "gm3_ma_v3", 1e3),
    ("node_loss", "node_loss", 1), ("v_sw", "v_sw_mv", 1e3),
    ("i_cascode", "i_cascode_ua", 1e6), ("fold_gain", "fold_gain", 1),
    ("i_shunt", "i_shunt_ua", 1e6), ("f_fold", "f_fold_mhz", 1e-6), ("i_knee", "i_knee_ua", 1e6),
    ("round_knee", "round_knee_ua", 1e6),
    ("r_load", "r_load_kohm", 1e-3), ("r_sense", "r_sense_kohm", 1e-3),
    ("c_out", "c_out_ff", 1e15),
]


# ============================================================================
# Runs
# ============================================================================

def environment():
    """Run folder, header and netlist that signoff hands to a command."""
    names = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value:
            raise mixmeas.MeasurementError(f"{key} is not set")
        names[key] = value
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(names[key]):
            raise mixmeas.MeasurementError(f"{key} {names[key]} does not exist")
    check_netlist(names["SIGNOFF_NETLIST"])
    return names["SIGNOFF_DIR"], names["SIGNOFF_HEADER"], names["SIGNOFF_NETLIST"]


def check_netlist(path):
    """The core must be the extracted one: a schematic copy names its blocks."""
    with open(path) as handle:
        text = handle.read()
    if not re.search(r"^\.subckt\s+mixer_core\s", text, re.IGNORECASE | re.MULTILINE):
        raise mixmeas.MeasurementError(f"{path} defines no mixer_core")
    found = SCHEMATIC_INSTANCE.search(text)
    if found:
        raise mixmeas.MeasurementError(
            f"{path} holds the schematic instance {found.group(0).split()[0]}")


def write_spiceinit(folder):
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise mixmeas.MeasurementError("PDK_ROOT is not set")
    osdi = [os.path.join(kit, "ihp-sg13g2", "libs.tech", "ngspice", "osdi", name)
            for name in KIT_OSDI]
    osdi.append(MODEL_OSDI)
    for path in osdi:
        if not os.path.isfile(path):
            raise mixmeas.MeasurementError(f"{path} does not exist")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\n")
        handle.writelines(f"osdi {path}\n" for path in osdi)


def simulate(folder, name, deck):
    """Run one ngspice deck in the run folder; any error fails the fit."""
    with open(os.path.join(folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, f"{name}.log")) as log:
        text = log.read()
    found = SIMULATION_ERROR.search(text)
    if status != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {status}"
        raise mixmeas.MeasurementError(f"{name}.sp: {reason} (see {name}.log)")


def together(*jobs):
    """Run independent jobs (functions of no argument) side by side, each
    one ngspice process at a time, and return their results in order."""
    with futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        running = [pool.submit(job) for job in jobs]
        return [job.result() for job in running]


def read_values(path, names):
    """name value lines, each name once; every name asked for must be there."""
    if not os.path.isfile(path):
        raise mixmeas.MeasurementError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                name, value = fields[0], float(fields[1])
            except (IndexError, ValueError) as error:
                raise mixmeas.MeasurementError(f"{path}:{number}: unreadable") from error
            if len(fields) != 2 or not math.isfinite(value) or name in values:
                raise mixmeas.MeasurementError(f"{path}:{number}: unreadable")
            values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise mixmeas.MeasurementError(f"{path}: no {missing[0]}")
    return values


# ============================================================================
# Decks
# ============================================================================

def deck_head(title, header, netlist):
    return (f"* {title}\n"
            f".include {header}\n"
            f".include {netlist}\n"
            f".include {ROOT}/benches/supplies.inc\n"
            "ven enx 0 {vdd}\n"
            "ren enx en 1k\n")


def bias_deck(header, netlist):
    """Loop closed: bias, node-S loss, pin admittances, load and steering."""
    return deck_head("Model fits: bias, node S, pins, load, steering", header, netlist) + f"""
vrf rfa rfb dc 0 ac 1
rrfp rfa rfp 50
rrfn rfb rfn 50
vlo loa lob dc {LO_STEERED} ac 0
rlop loa lop 50
rlon lob lon 50
iout ifn ifp dc 0 ac 0
xdut rfp rfn lop lon ifp ifn en ibias cm cm vdd 0 vss_rf mixer_core

.control
op
let v_rf = v(rfp)
let v_lo = (v(lop) + v(lon)) / 2
let v_lo_diff = v(lop) - v(lon)
let v_ctl = v(cm)
echo "v_rf $&v_rf" > fit_bias.txt
echo "v_lo $&v_lo" >> fit_bias.txt
echo "v_lo_diff $&v_lo_diff" >> fit_bias.txt
echo "v_ctl $&v_ctl" >> fit_bias.txt

* node S against the pins, at the IF and at the RF
ac lin 1 2meg 2meg
let sp_if = abs(v(xdut.sp) / v(rfp, rfn))
let sn_if = abs(v(xdut.sn) / v(rfp, rfn))
let g_rf = real(-i(vrf) / v(rfp, rfn))
let gain_if = real(v(ifp, ifn) / v(rfp, rfn))
echo "sp_if $&sp_if" >> fit_bias.txt
echo "sn_if $&sn_if" >> fit_bias.txt
echo "g_rf $&g_rf" >> fit_bias.txt
echo "gain_if $&gain_if" >> fit_bias.txt
ac lin 1 {RF_HZ} {RF_HZ}
let sp_rf = abs(v(xdut.sp) / v(rfp, rfn))
let sn_rf = abs(v(xdut.sn) / v(rfp, rfn))
let b_rf = imag(-i(vrf) / v(rfp, rfn))
echo "sp_rf $&sp_rf" >> fit_bias.txt
echo "sn_rf $&sn_rf" >> fit_bias.txt
echo "b_rf $&b_rf" >> fit_bias.txt

* fold node against node S, for the fold pole
ac dec 10 2meg 5g
let fold_ratio = abs(v(xdut.na) / v(xdut.sp))
wrdata fit_fold.txt fold_ratio

* LO pins
alter @vrf[acmag] = 0
alter @vlo[acmag] = 1
ac lin 1 2meg 2meg
let g_lo = real(-i(vlo) / v(lop, lon))
echo "g_lo $&g_lo" >> fit_bias.txt
ac lin 1 {LO_HZ} {LO_HZ}
let b_lo = imag(-i(vlo) / v(lop, lon))
echo "b_lo $&b_lo" >> fit_bias.txt

* differential output impedance, the 1 pF loads included
alter @vlo[acmag] = 0
alter @iout[acmag] = 1
ac dec 20 1meg 1g
let z_re = real(v(ifp, ifn))
let z_im = imag(v(ifp, ifn))
wrdata fit_zout.txt z_re z_im

* pins at every static LO state, from one sweep
* An ac run solves its own operating point from the start, gmin stepping
* included, so the states below run no op of their own.
dc vlo {STEER_FIRST} {STEER_FIRST + STEER_STEP * (STEER_COUNT - 1):.6g} {STEER_STEP}
let vd = v(lop) - v(lon)
let vs = (v(xdut.sp) + v(xdut.sn)) / 2
let states = length(vd)
if states <> {STEER_COUNT}
  echo "error: the LO sweep gave $&states states"
end
set pinplot = $curplot

* small-signal gain at the IF against each static LO state
alter @iout[acmag] = 0
alter @vrf[acmag] = 1
let k = 0
while k < {STEER_COUNT}
  let vk = {STEER_FIRST} + {STEER_STEP} * k
  alter vlo dc = $&vk
  ac lin 1 2meg 2meg
  let t = real(v(ifp, ifn) / v(rfp, rfn))
  set gain = "$&t"
  setplot $pinplot
  let vdk = vd[k]
  let vsk = vs[k]
  echo "$&vdk $&vsk $gain" >> fit_steer.txt
  let k = k + 1
end
.endc
.end
"""


def sweep_deck(header, netlist, v_rf, v_ctl):
    """Loop held open at its operating point: transconductor and fold sweeps."""
    return deck_head("Model fits: transconductor and fold sweeps", header, netlist) + f"""
vcmr cmrf 0 {v_rf:.6f}
vsgl p1 cmrf 0
vd dd 0 0
erp rfp p1 dd 0 0.5
ern rfn cmrf dd 0 -0.5
vlo loa lob dc {LO_STEERED}
rlop loa lop 50
rlon lob lon 50
vctl cm_ctl 0 {v_ctl:.6f}
icmp 0 ifp dc 0 ac 1
icmn 0 ifn dc 0 ac 1
xdut rfp rfn lop lon ifp ifn en ibias cm_out cm_ctl vdd 0 vss_rf mixer_core

.control
op
let v_if = v(ifp)
let i_gm = i(vrt)
echo "v_if $&v_if" > fit_sweep.txt
echo "i_gm $&i_gm" >> fit_sweep.txt

* common-mode output resistance
ac lin 1 2meg 2meg
let r_cm = real(v(ifp))
echo "r_cm $&r_cm" >> fit_sweep.txt

* one pin, for the transconductor
dc vsgl -0.35 0.35 0.5m
wrdata fit_single.txt i(vrt)

* both pins, for the fold
dc vd -0.7 0.7 5m
wrdata fit_diff.txt v(ifp) v(ifn)
.endc
.end
"""


def running_drive(plan, rf_amplitude):
    return f"""
vrf rfa rfb dc 0 sin(0 {rf_amplitude} {plan.rf_hz})
rrfp rfa rfp 50
rrfn rfb rfn 50
vlo loa lob dc 0 sin(0 {RUN_LO_AMPLITUDE} {LO_HZ})
rlop loa lop 50
rlon lob lon 50
xdut rfp rfn lop lon ifp ifn en ibias cm cm vdd 0 vss_rf mixer_core
"""


def running_tran(plan, table, vectors):
    stop = plan.settle + plan.window
    return (f"save {vectors}\n"
            f"tran 10p {stop:.6g} 0 10p\n"
            f"wrdata {table} {vectors}\n"
            ".endc\n.end\n")


def core_running_deck(header, netlist, plan):
    """Fold nodes held at their operating voltage, RF driven, LO running."""
    vectors = "i(vholda) i(vholdb) v(rfp) v(rfn)"
    return (deck_head("Model fits: switching core, LO running, fold nodes held", header, netlist)
            + running_drive(plan, RUN_RF_AMPLITUDE) + """
* holds, closed once the operating point has set their voltage
vholda holda 0 0
rholda holda xdut.na 1g
vholdb holdb 0 0
rholdb holdb xdut.nb 1g

.control
op
let hold_a = v(xdut.na)
let hold_b = v(xdut.nb)
alter vholda dc = $&hold_a
alter vholdb dc = $&hold_b
* 10 mOhm, because a 1 mOhm hold makes every LU factorisation about 15 times slower
alter rholda 10m
alter rholdb 10m
""" + running_tran(plan, f"run_core_{plan.label}.txt", vectors))


def fold_running_deck(header, netlist, plan):
    """Differential test current into the fold nodes, RF idle, LO running."""
    vectors = "v(ifp) v(ifn) i(vproba) i(vprobb)"
    return (deck_head("Model fits: fold, LO running, test current", header, netlist)
            + running_drive(plan, 0) + f"""
* test current into na and out of nb, each read by its probe
itesta 0 testa dc 0 sin(0 {TEST_CURRENT} {plan.if_hz})
vproba testa xdut.na 0
itestb testb 0 dc 0 sin(0 {TEST_CURRENT} {plan.if_hz})
vprobb testb xdut.nb 0

.control
""" + running_tran(plan, f"run_fold_{plan.label}.txt", vectors))


def model_card(parameters):
    values = " ".join(f"{name}={parameters[name]:.6g}" for name, _, _ in PARAMETERS)
    return f".model mixer_fit mixer_model {values}\n"


# ============================================================================
# Fits
# ============================================================================

def transconductor(offset, current, span):
    """gm1, gm2 and gm3 of one side, Taylor terms at zero offset of a quintic
    fitted over +-span, and the fit's rms residual."""
    keep = np.abs(offset) <= span * (1 + 1e-9)
    if np.count_nonzero(keep) < 12:
        raise mixmeas.MeasurementError("too few points in the transconductor span")
    coefficients = np.polynomial.polynomial.polyfit(offset[keep], current[keep], 5)
    gm1, gm2, gm3 = coefficients[1:4]
    if not gm1 > 0:
        raise mixmeas.MeasurementError(f"transconductance {gm1} is not positive")
    residual = current[keep] - np.polynomial.polynomial.polyval(offset[keep], coefficients)
    return float(gm1), float(gm2), float(gm3), float(np.sqrt(np.mean(residual ** 2)))


def live_span(offset, current, i_cascode, share=0.8):
    """Pin span over which the transconductor's current change stays within
    share of the cascode current, so the fold takes all of it."""
    slope = np.gradient(current, offset)[np.argmin(np.abs(offset))]
    if not slope > 0:
        raise mixmeas.MeasurementError(f"transconductance {slope} is not positive")
    return min(GM_SPAN, share * i_cascode / slope)


def lo_swing(r_lo, c_lo, amplitude=LO_STEERED, source=100.0, frequency=LO_HZ):
    """LO peak between the pins: the source amplitude across its 100 ohm and
    the two pins in series."""
    pin = r_lo / (1 + 2j * math.pi * frequency * r_lo * c_lo)
    return amplitude * abs(2 * pin / (2 * pin + source))


def fundamental(steer, swing, points=512):
    """First Fourier term of steer(swing sin theta) over one LO period."""
    theta = 2 * math.pi * (np.arange(points) + 0.5) / points
    return float(2 * np.mean(steer(swing * np.sin(theta)) * np.sin(theta)))


def steering(v_lo, gain, swing):
    """Switching voltage and full-steering gain of g tanh(v / v_sw) for the
    small-signal gain at static LO states: g is the gain at the LO's peak,
    and v_sw makes the LO's fundamental equal to that of the samples."""
    order = np.argsort(v_lo)
    v_lo, gain = v_lo[order], np.abs(gain[order]) * np.sign(v_lo[order])
    if np.count_nonzero(np.abs(v_lo) <= swing) < 8 or swing > np.max(np.abs(v_lo)):
        raise mixmeas.MeasurementError("the LO sweep does not span the LO swing")
    peak = 0.5 * (np.interp(swing, v_lo, gain) - np.interp(-swing, v_lo, gain))
    target = fundamental(lambda v: np.interp(v, v_lo, gain), swing) / peak

    def excess(width):
        return fundamental(lambda v: np.tanh(v / width), swing) - target

    low, high = 1e-3 * swing, 10 * swing
    if not excess(low) > 0 > excess(high):
        raise mixmeas.MeasurementError(
            f"no switching voltage gives the sampled fundamental {target:.4f}")
    return float(optimize.brentq(excess, low, high, xtol=1e-7 * swing)), float(peak)


def fold_pole(frequency, ratio):
    """Single pole of the fold node, from |v(na) / v(sp)| against frequency."""
    relative = (ratio[0] / ratio) ** 2 - 1
    band = relative > 0.1
    if np.count_nonzero(band) < 3:
        raise mixmeas.MeasurementError("the fold node shows no pole below the sweep's end")
    # 1 / |H|^2 = 1 + (f / pole)^2
    slope = np.sum(frequency[band] ** 2 * relative[band]) / np.sum(frequency[band] ** 4)
    return float(1 / math.sqrt(slope))


def output_network(frequency, z_re, z_im, r_cm, load=IF_LOAD):
    """Load and sense resistance and output capacitance of one side, from the
    differential output impedance and the common-mode resistance."""
    admittance = 1 / (z_re + 1j * z_im)
    r_side = 1 / (2 * admittance.real[0])
    band = (frequency >= POLE_BAND[0]) & (frequency <= POLE_BAND[1])
    if np.count_nonzero(band) < 3:
        raise mixmeas.MeasurementError("too few points in the output pole band")
    omega = 2 * math.pi * frequency[band]
    capacitance = 2 * float(np.sum(omega * admittance.imag[band]) / np.sum(omega ** 2))
    if not (r_cm > r_side > 0):
        raise mixmeas.MeasurementError(
            f"side resistance {r_side:.4g} is not below the common-mode {r_cm:.4g}")
    return {"r_load": float(r_cm),
            "r_sense": float(1 / (1 / r_side - 1 / r_cm)),
            "c_out": capacitance - load,
            "r_side": float(r_side)}


def cascode_current(drive, i_cascode, shunt):
    """Cascode current i that solves i + shunt ln(i / i_cascode) = drive, as
    the fold node equation of mixer.va does."""
    drive = np.asarray(drive, dtype=float)
    # Newton from the right of the root, where the function is convex
    u = np.log(np.maximum(drive, 1e-6 * i_cascode) / i_cascode) + 1
    for _ in range(100):
        error = i_cascode * np.exp(u) + shunt * u - drive
        step = error / (i_cascode * np.exp(u) + shunt)
        u = u - step
        if np.all(np.abs(step) < 1e-12):
            return i_cascode * np.exp(u)
    raise mixmeas.MeasurementError("the cascode equation did not converge")


def knee(current, top, rounding):
    """mixer.va's knee: current limited at top, with its corner rounded."""
    excess = current - top
    return current - (np.maximum(excess, 0) + rounding * np.log1p(np.exp(-np.abs(excess) / rounding)))


def fold(switch, output, i_cascode, small_signal_gain):
    """Shunt, knee and linear share of the fold from switch and output
    currents; the share keeps the small-signal fold gain at its measure."""
    keep = np.abs(switch) <= 2 * i_cascode / small_signal_gain
    switch, output = switch[keep], output[keep]

    def model(p):
        share = small_signal_gain * (i_cascode + p[0]) / i_cascode
        inner = cascode_current(i_cascode - share * switch, i_cascode, p[0])
        return knee(inner, p[1], p[2]), share

    def residual(p):
        return (model(p)[0] - output) / i_cascode

    start = (0.1 * i_cascode, 2.5 * i_cascode, 0.1 * i_cascode)
    bounds = ([1e-3 * i_cascode, i_cascode, 1e-3 * i_cascode],
              [2 * i_cascode, 20 * i_cascode, 2 * i_cascode])
    result = optimize.least_squares(residual, start, bounds=bounds)
    if not result.success:
        raise mixmeas.MeasurementError(f"fold fit failed: {result.message}")
    shunt, top, rounding = result.x
    return {"i_shunt": float(shunt), "i_knee": float(top), "round_knee": float(rounding),
            "fold_gain": float(model(result.x)[1]),
            "fold_fit_rms": float(np.sqrt(np.mean(result.fun ** 2)))}


def fold_points(single_offset, single_current, diff_offset, ifp, ifn,
                steer, r_load, r_sense):
    """Switch current into each fold side and that side's output current,
    from the two sweeps, with the LO held steered."""
    order = np.argsort(single_offset)
    offset, current = single_offset[order], single_current[order]
    if np.max(np.abs(diff_offset)) / 2 > np.max(np.abs(offset)) * (1 + 1e-9):
        raise mixmeas.MeasurementError("the one-pin sweep is narrower than the two-pin one")
    zero = np.interp(0.0, offset, current)
    up = np.interp(diff_offset / 2, offset, current) - zero
    down = np.interp(-diff_offset / 2, offset, current) - zero

    switch_a = 0.5 * (1 + steer) * up + 0.5 * (1 - steer) * down
    switch_b = 0.5 * (1 - steer) * up + 0.5 * (1 + steer) * down
    out_a = ifp / r_load + (ifp - ifn) / (2 * r_sense)
    out_b = ifn / r_load + (ifn - ifp) / (2 * r_sense)
    return np.concatenate([switch_a, switch_b]), np.concatenate([out_a, out_b])


def core_transconductance(time, hold_a, hold_b, rfp, rfn, plan):
    """IF current between the held fold nodes over the differential RF
    voltage at the pins, over the plan's window."""
    time, hold_a, hold_b, rfp, rfn = mixmeas.select(
        time, plan.settle, plan.settle + plan.window, hold_a, hold_b, rfp, rfn)
    current = abs(mixmeas.phasor(time, hold_a - hold_b, plan.if_hz, trend=True))
    voltage = abs(mixmeas.phasor(time, rfp - rfn, plan.rf_hz))
    if not voltage > 0:
        raise mixmeas.MeasurementError("no RF at the pins")
    return current / voltage


def fold_transimpedance(time, ifp, ifn, probe_a, probe_b, plan, r_side, capacitance):
    """Differential IF voltage over the differential test current, with the
    output pole of r_side and capacitance taken out.  Current into na must
    raise ifp, or the probes or the fold are wired wrongly."""
    time, ifp, ifn, probe_a, probe_b = mixmeas.select(
        time, plan.settle, plan.settle + plan.window, ifp, ifn, probe_a, probe_b)
    current = mixmeas.phasor(time, probe_a - probe_b, plan.if_hz, trend=True)
    if not abs(current) > 0:
        raise mixmeas.MeasurementError("no test current in the fold nodes")
    ratio = mixmeas.phasor(time, ifp - ifn, plan.if_hz, trend=True) / current
    ratio *= 1 + 2j * math.pi * plan.if_hz * r_side * capacitance
    if abs(cmath.phase(ratio)) > math.pi / 4:
        raise mixmeas.MeasurementError(
            f"the IF voltage is {math.degrees(cmath.phase(ratio)):.0f} degrees from the test current")
    return abs(ratio)


def running_parameters(core, transfer, parameters, swing, r_side):
    """node_loss and i_shunt that make the model's core and fold, with the LO
    running, equal the measured core transconductance and fold
    transimpedance."""
    half_fundamental = 0.5 * parameters["gm1"] * fundamental(
        lambda v: np.tanh(v / parameters["v_sw"]), swing)
    node_loss = core / half_fundamental
    if not 0 < node_loss <= 1:
        raise mixmeas.MeasurementError(
            f"the running core passes {node_loss:.3f} of the steered transconductor")
    i_shunt = parameters["i_cascode"] * (parameters["fold_gain"] * r_side / transfer - 1)
    if not i_shunt > 0:
        raise mixmeas.MeasurementError(
            f"the running fold passes more than its steered share ({transfer:.1f} ohm)")
    return {"node_loss": node_loss, "i_shunt": i_shunt}


# ============================================================================
# All fits at one corner
# ============================================================================

def steered_runs(folder, header, netlist):
    simulate(folder, "fit_bias", bias_deck(header, netlist))
    bias = read_values(os.path.join(folder, "fit_bias.txt"),
                       ["v_rf", "v_lo", "v_lo_diff", "v_ctl", "sp_if", "sn_if", "sp_rf",
                        "sn_rf", "g_rf", "b_rf", "gain_if", "g_lo", "b_lo"])
    simulate(folder, "fit_sweep", sweep_deck(header, netlist, bias["v_rf"], bias["v_ctl"]))
    sweep = read_values(os.path.join(folder, "fit_sweep.txt"), ["v_if", "i_gm", "r_cm"])
    return bias, sweep


def running_runs(folder, header, netlist, plan):
    """Both running-LO runs; their tables stay in the folder."""
    simulate(folder, f"run_core_{plan.label}", core_running_deck(header, netlist, plan))
    simulate(folder, f"run_fold_{plan.label}", fold_running_deck(header, netlist, plan))


def running_figures(folder, plan, r_side, capacitance):
    """Core transconductance and fold transimpedance from the running runs."""
    time, signals = mixmeas.read_wrdata(os.path.join(folder, f"run_core_{plan.label}.txt"), 4)
    core = core_transconductance(time, *signals, plan)
    time, signals = mixmeas.read_wrdata(os.path.join(folder, f"run_fold_{plan.label}.txt"), 4)
    return core, fold_transimpedance(time, *signals, plan, r_side, capacitance)


def fit(folder, header, netlist, plan=SHORT):
    # two processes at most, the steered runs beside the running ones, so a
    # corner's fits add little load beside the other benches of signoff
    write_spiceinit(folder)
    (bias, sweep), _ = together(lambda: steered_runs(folder, header, netlist),
                                lambda: running_runs(folder, header, netlist, plan))

    parameters = {"v_rf": bias["v_rf"], "v_lo": bias["v_lo"]}

    # pins: two pin resistors and two pin capacitances in series, differentially
    parameters["r_rf"] = 1 / (2 * bias["g_rf"])
    parameters["c_rf"] = 2 * bias["b_rf"] / (2 * math.pi * RF_HZ)
    parameters["r_lo"] = 1 / (2 * bias["g_lo"])
    parameters["c_lo"] = 2 * bias["b_lo"] / (2 * math.pi * LO_HZ)

    # load and cascode current
    frequency, (z_re, z_im) = mixmeas.read_wrdata(os.path.join(folder, "fit_zout.txt"), 2)
    network = output_network(frequency, z_re, z_im, sweep["r_cm"])
    parameters.update({key: network[key] for key in ("r_load", "r_sense", "c_out")})
    parameters["i_cascode"] = sweep["v_if"] / parameters["r_load"]

    # transconductor, over the span that the fold takes whole
    offset, (current,) = mixmeas.read_wrdata(os.path.join(folder, "fit_single.txt"), 1)
    current = current - np.interp(0.0, offset, current)
    span = live_span(offset, current, parameters["i_cascode"])
    parameters["gm1"], parameters["gm2"], parameters["gm3"], gm_residual = transconductor(
        offset, current, span)

    # commutation
    with open(os.path.join(folder, "fit_steer.txt")) as handle:
        rows = [line.split() for line in handle if line.strip()]
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise mixmeas.MeasurementError(f"fit_steer.txt: unreadable ({error})") from error
    if table.ndim != 2 or table.shape != (STEER_COUNT, 3):
        raise mixmeas.MeasurementError(f"fit_steer.txt: expected {STEER_COUNT} rows of 3 fields")
    swing = lo_swing(parameters["r_lo"], parameters["c_lo"])
    parameters["v_sw"], peak_gain = steering(table[:, 0], table[:, 2], swing)

    # fold: small-signal gain from the steering fit, curvature and knee from
    # the sweeps, pole from the fold node against node S
    small_signal_gain = peak_gain / (parameters["gm1"] * network["r_side"])
    steer = math.tanh(bias["v_lo_diff"] / parameters["v_sw"])
    diff_offset, (ifp, ifn) = mixmeas.read_wrdata(os.path.join(folder, "fit_diff.txt"), 2)
    switch, output = fold_points(offset, current, diff_offset, ifp, ifn, steer,
                                 parameters["r_load"], parameters["r_sense"])
    stage = fold(switch, output, parameters["i_cascode"], small_signal_gain)
    parameters.update({key: stage[key] for key in ("fold_gain", "i_knee", "round_knee")})
    frequency, (ratio,) = mixmeas.read_wrdata(os.path.join(folder, "fit_fold.txt"), 1)
    parameters["f_fold"] = fold_pole(frequency, ratio)

    # the running runs set the core's share past node S and the fold's shunt
    core, transfer = running_figures(folder, plan, network["r_side"],
                                     parameters["c_out"] + IF_LOAD)
    parameters.update(running_parameters(core, transfer, parameters, swing, network["r_side"]))

    # steered readings, kept as cross-checks
    steered_loss = 0.5 * (bias["sp_rf"] / bias["sp_if"] + bias["sn_rf"] / bias["sn_if"])
    steered_transfer = small_signal_gain * network["r_side"]
    half_fundamental = core / parameters["node_loss"]
    checks = {"fit_core_running_ms": core * 1e3,
              "fit_core_steered_ms": steered_loss * half_fundamental * 1e3,
              "fit_fold_running_ohm": transfer,
              "fit_fold_steered_ohm": steered_transfer,
              "fit_node_loss_steered": steered_loss,
              "fit_i_shunt_steered_ua": stage["i_shunt"] * 1e6,
              "fit_lo_swing_v": swing,
              "fit_gain_if_steered": abs(bias["gain_if"]),
              "fit_gain_peak": peak_gain,
              "fit_fold_gain_small_signal": small_signal_gain,
              "fit_fold_rms_share": stage["fold_fit_rms"],
              "fit_gm_span_mv": span * 1e3,
              "fit_gm_rms_ua": gm_residual * 1e6,
              "fit_i_gm_ma": sweep["i_gm"] * 1e3}
    return parameters, checks


def print_parameters(parameters, checks):
    print("note: model parameters fitted on this run's netlist at this corner")
    for name, printed, scale in PARAMETERS:
        print(f"{printed} = {parameters[name] * scale:.6g}")
    for name, value in checks.items():
        print(f"{name} = {value:.6g}")
