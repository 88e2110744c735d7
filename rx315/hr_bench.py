import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from rx315 import gain, model, model_bench
from rx315.edges import crossings
from rx315.model import EVEN, PATHS, ModelError
from rx315.waves import WaveError, read

F_CLK = 1.26e9
T_LO = 4 / F_CLK
TRIALS = 200

GENERATORS = 12
GENERATORS_PER_DECK = 6
SECOND_DECK_SEED = 100003
COMBINERS = 20
AMPLIFIERS = 12
TIAS_PER_BIAS = 4

# the counter starts in its reset state from .ic on the latch nodes and reset
# stays low, because a reset release steps the phase order back once and costs
# two more LO periods. The first LO period is not analysed.
SETTLE_START = 0.6 * T_LO
ANALYSED_PERIODS = 1
LATCHES = 4

# input branches of each TIA's d_j on the plus and minus summing nodes of
# each output, and the output's own feedback branches
BRANCHES = {
    "i": {0: ("d0p", "d0n"), 1: ("d1p", "d1n"), 3: ("d3n", "d3p")},
    "q": {1: ("d1p", "d1n"), 2: ("d2p", "d2n"), 3: ("d3p", "d3n")},
}
FEEDBACK = {"i": ("ioutn", "ioutp"), "q": ("qoutn", "qoutp")}
SUMMING = {"i": ("sip", "sin"), "q": ("sqp", "sqn")}
STEP_V = 0.1

# signs of each path's gain on each output, from the combiner's connections
PATTERN = {
    "i": np.array([1, 1, 0, -1, -1, -1, 0, 1], dtype=float),
    "q": np.array([0, 1, 1, 1, 0, -1, -1, -1], dtype=float),
}
OUTPUTS = model.OUTPUTS

IF_FREQUENCY = 5e6

# samples of one LO period of each switch's gate, for its conduction waveform
PERIOD_SAMPLES = 1024

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# sigmas below these are the noise of the record and of ngspice's printed digits
EDGE_FLOOR = 0.01e-12
GAIN_FLOOR = 1e-5

FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
PARITY = np.where(EVEN, 0.5, -0.5)


class FitError(ValueError):
    pass


# edge tables

def edge_table(time, lines, level, anchor, periods=ANALYSED_PERIODS, t_lo=T_LO):
    """Rising and falling edge offsets of each line at level, one row an instance.

    lines holds, for each instance, the eight LO lines of paths 0..7. Path k of
    period m is expected to rise near anchor + m t_lo + k t_lo/8, and falls on
    the first crossing after that rise. Offsets are taken against the ideal
    12.5% pulse from k t_lo/8 to (k+1) t_lo/8 after anchor and averaged over
    the periods.
    """
    rise = np.empty((len(lines), PATHS))
    fall = np.empty((len(lines), PATHS))
    for instance, paths in enumerate(lines):
        if len(paths) != PATHS:
            raise FitError(f"instance {instance} holds {len(paths)} lines, {PATHS} expected")
        for k, signal in enumerate(paths):
            rises = crossings(time, signal, level, rising=True)
            falls = crossings(time, signal, level, rising=False)
            rise_offsets = []
            fall_offsets = []
            for m in range(periods):
                expected = anchor + m * t_lo + k * t_lo / PATHS
                near = rises[np.abs(rises - expected) < t_lo / (2 * PATHS)]
                if len(near) != 1:
                    raise FitError(f"instance {instance} path {k} has {len(near)} rising edges "
                                   f"near {expected:.4e} s, 1 expected")
                later = falls[falls > near[0]]
                if len(later) == 0 or later[0] - near[0] > 2 * t_lo / PATHS:
                    raise FitError(f"instance {instance} path {k} does not fall after "
                                   f"its rise at {near[0]:.4e} s")
                rise_offsets.append(near[0] - expected)
                fall_offsets.append(later[0] - expected - t_lo / PATHS)
            rise[instance, k] = np.mean(rise_offsets)
            fall[instance, k] = np.mean(fall_offsets)
    return rise, fall


def period_gates(time, lines, anchor, t_lo=T_LO, samples=PERIOD_SAMPLES):
    """Each instance's eight gate voltages over the LO period that starts at anchor."""
    if not (time[0] <= anchor and anchor + t_lo <= time[-1]):
        raise FitError(f"the record from {time[0]:.4e} to {time[-1]:.4e} s does not hold "
                       f"the LO period from {anchor:.4e} s")
    grid = anchor + np.arange(samples) * t_lo / samples
    return np.array([[np.interp(grid, time, signal) for signal in paths] for paths in lines])


def first_rise(time, signal, level, start):
    rises = crossings(time, signal, level, rising=True)
    rises = rises[rises >= start]
    if len(rises) == 0:
        raise FitError(f"no rising edge after {start:.4e} s")
    return float(rises[0])


# edge fit

def even_odd_terms(rise, fall):
    """Even less odd pulse centre and width of each instance."""
    centre = (rise + fall) / 2
    width = fall - rise
    return (centre[:, EVEN].mean(axis=1) - centre[:, ~EVEN].mean(axis=1),
            width[:, EVEN].mean(axis=1) - width[:, ~EVEN].mean(axis=1))


def instance_sigma(values, name):
    sigma = float(np.std(values, ddof=1))
    if not sigma > EDGE_FLOOR:
        raise FitError(f"the {name} sigma fitted to zero")
    return sigma


def edge_basis():
    """Common delay, even/odd centre and even/odd width as patterns of the 16 edges."""
    common = np.ones(2 * PATHS)
    centre = np.concatenate([PARITY, PARITY])
    width = np.concatenate([-PARITY / 2, PARITY / 2])
    return np.column_stack([common, centre, width])


def fit_edges(rise, fall):
    """Nominal edges, per-edge sigmas and the even/odd terms over instances.

    rise and fall hold one row of edge offsets (s) for each instance. The per-edge
    sigmas are taken after each instance's common delay and even/odd terms are
    removed, and corrected for the degrees of freedom that the fit takes.
    """
    rise = np.asarray(rise, dtype=float)
    fall = np.asarray(fall, dtype=float)
    if rise.ndim != 2 or rise.shape != fall.shape or rise.shape[1] != PATHS:
        raise FitError(f"edge tables of shape {rise.shape} and {fall.shape}, "
                       f"(instances, {PATHS}) expected")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall))):
        raise FitError("an edge is missing or not finite")
    count = rise.shape[0]
    if count < 3:
        raise FitError(f"{count} instances are too few for a sigma")

    centre, width = even_odd_terms(rise, fall)
    edges = np.hstack([rise, fall])
    deviations = edges - edges.mean(axis=0)
    basis = edge_basis()
    hat = basis @ np.linalg.solve(basis.T @ basis, basis.T)
    residual = deviations - deviations @ hat

    # the fit takes 3 of the 16 degrees of freedom of every edge alike. An exact
    # unfolding of unequal sigmas fails on about 4% of 12-instance draws, so the
    # smaller sigmas are left reading somewhat high, towards the mean.
    variance = (residual ** 2).sum(axis=0) / ((count - 1) * (1 - np.trace(hat) / (2 * PATHS)))
    if np.any(variance <= EDGE_FLOOR ** 2):
        raise FitError("a per-edge sigma fitted to zero")
    sigma = np.sqrt(variance)

    return {
        "rise": rise.mean(axis=0),
        "fall": fall.mean(axis=0),
        "sigma_rise": sigma[:PATHS],
        "sigma_fall": sigma[PATHS:],
        "centre_mean": float(centre.mean()),
        "centre_sigma": instance_sigma(centre, "even/odd centre"),
        "width_mean": float(width.mean()),
        "width_sigma": instance_sigma(width, "even/odd width"),
    }


# combiner and amplifier fits

def fit_weights(branch, feedback):
    """Differential weight of each TIA's d_j on i for every combiner instance.

    branch maps each TIA to its plus-side and minus-side input branch currents,
    feedback holds the plus-side and minus-side feedback currents, one value an
    instance each. The weight is the mean of the two sides' ratios.
    """
    plus_feedback, minus_feedback = (np.asarray(side, dtype=float) for side in feedback)
    if np.any(plus_feedback == 0) or np.any(minus_feedback == 0):
        raise FitError("a feedback branch carries no current")
    weights = {}
    for tia, (plus, minus) in branch.items():
        weights[tia] = 0.5 * (np.abs(np.asarray(plus) / plus_feedback)
                              + np.abs(np.asarray(minus) / minus_feedback))
        if not np.all(np.isfinite(weights[tia])):
            raise FitError(f"weight of tia {tia} is not finite")
    return weights


def relative_sigma(values, name, group=None):
    """Relative sigma of values about their mean, or about the mean of each run of group values."""
    values = np.asarray(values, dtype=float)
    if values.size < 3:
        raise FitError(f"{values.size} values of {name} are too few for a sigma")
    group = group or values.size
    if values.size % group:
        raise FitError(f"{values.size} values of {name} do not fill groups of {group}")
    groups = values.size // group
    if values.size - groups < 2:
        raise FitError(f"{values.size} values of {name} are too few for a sigma")
    spread = values.reshape(groups, group)
    spread = spread - spread.mean(axis=1, keepdims=True)
    sigma = float(np.sqrt((spread ** 2).sum() / (values.size - groups)) / abs(values.mean()))
    if not sigma > GAIN_FLOOR:
        raise FitError(f"the sigma of {name} fitted to zero")
    return sigma


def nominal_gains(weights, plus_gain, minus_gain, output="i"):
    """Signed gains of paths 0..7 on one output from its TIA weights and the path gains."""
    weight = np.array([weights.get(k % 4, 0.0) for k in range(PATHS)])
    path = np.where(np.arange(PATHS) < 4, plus_gain, minus_gain)
    return PATTERN[output] * weight * path


def worst(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise FitError("no finite values to rank")
    return float(values.max()), float(values.min())


# ngspice output

def read_figures(text, names):
    """name = number lines printed by a deck, every name in names present once."""
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, field = match.groups()
        if name not in names:
            continue
        if name in values:
            raise FitError(f"{name} printed twice")
        try:
            value = float(field)
        except ValueError:
            raise FitError(f"{name} is not a number ({field})") from None
        if not math.isfinite(value):
            raise FitError(f"{name} is not finite")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"missing {', '.join(missing[:4])}" + (" and more" if len(missing) > 4 else ""))
    return values


ERROR_LINE = re.compile(r"^(error|.*\berror\b:|.*simulation(s)? aborted|.*doAnalyses|"
                        r".*timestep too small|.*no such vector|.*measure.*failed|"
                        r".*non-existent node)", re.I)


def check_log(text, deck):
    for line in text.splitlines():
        if ERROR_LINE.match(line.strip()):
            raise FitError(f"{deck}: {line.strip()}")


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    log = folder / f"{name}.log"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env=environment).returncode
    output = log.read_text()
    if status != 0:
        raise FitError(f"{deck.name}: ngspice exited with {status}")
    check_log(output, deck.name)
    return output


# decks

def preamble(title, header, netlist, root):
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            f".include {root}/spice/rx315.spice\n.include {root}/spice/rx_amp.spice\n\n")


def generator_deck(title, header, netlist, root, instances, vdd, seed=None):
    stop = SETTLE_START + (ANALYSED_PERIODS + 0.75) * T_LO
    lines = [preamble(title, header, netlist, root)]
    if seed is not None:
        # ngspice takes the first seed option, so this one must come before the header's
        lines[0] = lines[0].replace("\n", f"\n.option seed={seed}\n", 1)
    lines.append(f""".param tper={1 / F_CLK}
.param tedge=50p

vdd vdd 0 {{vdd}}
vss vss 0 0
vcm vcm 0 {{0.3*vdd}}
vclkp clkp_src 0 pulse(0 {{vdd}} 0 {{tedge}} {{tedge}} {{0.5*tper-tedge}} {{tper}})
vclkn clkn_src 0 pulse({{vdd}} 0 0 {{tedge}} {{tedge}} {{0.5*tper-tedge}} {{tper}})
vtmode tmode 0 0
vtclk tclk 0 0
vlorst lorst 0 0

""")
    for n in instances:
        lo = " ".join(f"lo{n}_{k}" for k in range(PATHS))
        main = " ".join(f"lom{n}_{k}" for k in range(PATHS))
        feed = " ".join(f"lof{n}_{k}" for k in range(PATHS))
        lines.append(f"""
rclkp{n} clkp_src clkp{n} 50
rclkn{n} clkn_src clkn{n} 50
xlo{n} clkp{n} clkn{n} tmode tclk lorst {lo} vdd vss rx_lo
xroute{n} {lo} {main} {feed} vss rx_lo_route
xmain{n} vcm {"vcm " * PATHS}{main} vss rx_npath
xfb{n} vcm {"vcm " * PATHS}{feed} vss rx_npath
""")
        state = " ".join(f"v(xlo{n}.xl{latch}_m)=0 v(xlo{n}.xl{latch}_mb)={{vdd}} "
                         f"v(xlo{n}.s{latch})=0 v(xlo{n}.s{latch + LATCHES})={{vdd}}"
                         for latch in range(LATCHES))
        lines.append(f".ic {state}\n")
    saved = " ".join(f"lom{n}_{k}" for n in instances for k in range(PATHS))
    # klu halves the time of a dozen instances against the default sparse solver
    lines.append(f"""
.options klu
.control
save clkp_src {saved}
tran 1p {stop:.6e} {SETTLE_START - 0.5 * T_LO:.6e} 10p
linearize
set wr_singlescale
set wr_vecnames
wrdata generator.dat clkp_src {saved}
.endc
.end
""")
    return "".join(lines)


def turn_on_deck(title, header, netlist, root, vdd):
    # the turn-on level of the phases bench, from a dc sweep rather than its slow ramp
    return preamble(title, header, netlist, root) + f"""vdd vdd 0 {{vdd}}
vss vss 0 0
vcm vcm 0 {{0.3*vdd}}
vgon gon 0 0
vdon don vcm 50m
xon don gon vcm vss sky130_fd_pr__nfet_01v8 l=0.15 w=3 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
dc vgon 0 {vdd:g} 1m
let idon = -i(vdon)
meas dc von find v(gon) when idon=2u
echo "turn_on_v = $&von"
.endc
.end
"""


def combiner_deck(title, header, netlist, root, count, vdd):
    inputs = ["d0p", "d0n", "d1p", "d1n", "d2p", "d2n", "d3p", "d3n",
              "ioutp", "ioutn", "qoutp", "qoutn"]
    lines = [preamble(title, header, netlist, root)]
    lines.append(f"vcm vcm 0 {0.3 * vdd:.6g}\n")
    for name in inputs:
        lines.append(f"v{name} {name} 0 {0.3 * vdd:.6g}\n")
    lines.append("\n* summing nodes held at vcm\n")
    for n in range(count):
        lines.append(f"vsip{n} sip{n} vcm 0\nvsin{n} sin{n} vcm 0\n"
                     f"vsqp{n} sqp{n} vcm 0\nvsqn{n} sqn{n} vcm 0\n"
                     f"xhrc{n} d0p d0n d1p d1n d2p d2n d3p d3n sip{n} sin{n} sqp{n} sqn{n} "
                     f"ioutp ioutn qoutp qoutn 0 rx_hrc\n")
    driven = sorted({name for output in OUTPUTS for pair in BRANCHES[output].values()
                     for name in pair} | {name for pair in FEEDBACK.values() for name in pair})
    lines.append("\n.control\nop\n")
    for name in ["base"] + driven:
        if name != "base":
            lines.append(f"alter v{name} dc = {0.3 * vdd + STEP_V:.6g}\nop\n")
        for n in range(count):
            for output in OUTPUTS:
                for side, node in zip("pn", SUMMING[output]):
                    lines.append(f"let x = i(v{node}{n})\n"
                                 f"echo \"{name}_{output}{side}_{n} = $&x\"\n")
        if name != "base":
            lines.append(f"alter v{name} dc = {0.3 * vdd:.6g}\n")
    lines.append(".endc\n.end\n")
    return "".join(lines), driven


def amplifier_deck(title, header, netlist, root, count):
    lines = [preamble(title, header, netlist, root)]
    lines.append("vdd vdd 0 {vdd}\nvss vss 0 0\n")
    for bias in range((count + TIAS_PER_BIAS - 1) // TIAS_PER_BIAS):
        lines.append(f"""
* bias as in the receiver, 20 uA into rx_bias
iref{bias} vdd ib{bias} 20u
xbias{bias} ib{bias} vcm{bias} ibl{bias} ibt{bias}_0 ibt{bias}_1 ibt{bias}_2 ibt{bias}_3 ibc{bias}_0 ibc{bias}_1 vdd vss rx_bias
vsum{bias} sum{bias} vss {{0.3*vdd}}
""")
    for n in range(count):
        bias = n // TIAS_PER_BIAS
        lines.append(f"""
* TIA with R2 || C2, the bank's hold caps, RF || CF into the feedback bank's
* hold caps, and the combiner branches of TIA 1, all as placed in rx315
xtia{n} bbp{n} bbm{n} op{n} on{n} vcm{bias} ibt{bias}_{n % TIAS_PER_BIAS} vdd vss rx_amp
xr2p{n} on{n} bbp{n} vss sky130_fd_pr__res_high_po w=2.85 l=31.67
xc2p{n} bbp{n} on{n} sky130_fd_pr__cap_mim_m3_1 w=34.52 l=34.52
xr2m{n} op{n} bbm{n} vss sky130_fd_pr__res_high_po w=2.85 l=31.67
xc2m{n} bbm{n} op{n} sky130_fd_pr__cap_mim_m3_1 w=34.52 l=34.52
xchp{n} bbp{n} vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xchm{n} bbm{n} vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrfp{n} op{n} fp{n} vss sky130_fd_pr__res_high_po w=2.85 l=34.95
xcfp{n} fp{n} op{n} sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83
xchfp{n} fp{n} vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xrfm{n} on{n} fm{n} vss sky130_fd_pr__res_high_po w=2.85 l=34.95
xcfm{n} fm{n} on{n} sky130_fd_pr__cap_mim_m3_1 w=32.83 l=32.83
xchfm{n} fm{n} vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xlip{n} op{n} sum{bias} vss rx_hrc_17
xlqp{n} op{n} sum{bias} vss rx_hrc_17
xlin{n} on{n} sum{bias} vss rx_hrc_17
xlqn{n} on{n} sum{bias} vss rx_hrc_17
cbp{n} op{n} vss 68f
cbn{n} on{n} vss 68f
iinp{n} vss bbp{n} dc 0 ac 1
iinm{n} vss bbm{n} dc 0 ac 0
""")
    lines.append(f"\n.control\nac lin 1 {IF_FREQUENCY:g} {IF_FREQUENCY:g}\n")
    for n in range(count):
        lines.append(f"let z = mag(v(op{n}) - v(on{n}))\necho \"plus_{n} = $&z\"\n")
    for n in range(count):
        lines.append(f"alter @iinp{n}[acmag] = 0\nalter @iinm{n}[acmag] = 1\n")
    lines.append(f"ac lin 1 {IF_FREQUENCY:g} {IF_FREQUENCY:g}\n")
    for n in range(count):
        lines.append(f"let z = mag(v(op{n}) - v(on{n}))\necho \"minus_{n} = $&z\"\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


# bench

def environment(nominal):
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    if not nominal:
        names += ("SIGNOFF_SEED",)
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError(f"{', '.join(missing)} not set")
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise FitError(f"SIGNOFF_DIR {folder} is not a folder")
    return {
        "folder": folder,
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "seed": None if nominal else int(os.environ["SIGNOFF_SEED"]),
        "title": f"hr {os.environ['SIGNOFF_CORNER']}" + ("" if nominal else f" sample seed {os.environ['SIGNOFF_SEED']}"),
        "prefix": "",
    }


MISMATCH_ON = re.compile(r"^\.param\s+mc_mm_switch\s*=\s*1\s*$", re.I | re.M)


def nominal_setting(setting):
    """The same corner with mismatch off, for the nominal part of a mismatch run.

    The header's one mismatch switch is turned off in a copy beside it.
    """
    path = Path(setting["header"])
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"header {path}: {error.strerror}") from None
    if len(MISMATCH_ON.findall(text)) != 1:
        raise FitError(f"header {path} does not turn mismatch on exactly once")
    copy = setting["folder"] / "nominal_header.spice"
    copy.write_text(MISMATCH_ON.sub(".param MC_MM_SWITCH=0", text))
    return dict(setting, header=str(copy), seed=None, prefix="nominal_",
                title=setting["title"] + ", nominal devices")


def generator_halves(count, seed):
    """Instances of each generator deck, and the seed option that each deck adds.

    About 0.5 GB a generator instance is spent at the operating point, so the
    instances of a mismatch sample run in two decks, to keep four samples
    running at once within the machine's memory. A second run of the header's
    seed would repeat the first deck's draws, so the second deck draws from a
    seed derived from the sample's.
    """
    if seed is None or count < 2 * GENERATORS_PER_DECK:
        return [(range(count), None)]
    half = count // 2
    return [(range(half), None), (range(half, count), seed + SECOND_DECK_SEED)]


def run_generator(setting, root, count):
    folder = setting["folder"]
    prefix = setting["prefix"]
    waves = {}
    for number, (instances, seed) in enumerate(generator_halves(count, setting["seed"])):
        name = f"{prefix}generator{number}"
        text = generator_deck(f"{setting['title']}: generators into their banks, deck {number}",
                              setting["header"], setting["netlist"], root, instances,
                              setting["vdd"], seed)
        simulate(folder, name, text.replace("generator.dat", f"{name}.dat"))
        columns = [f"lom{n}_{k}" for n in instances for k in range(PATHS)]
        try:
            part = read(folder / f"{name}.dat", columns)
        except WaveError as error:
            raise FitError(str(error)) from None
        if waves and not np.array_equal(part["time"], waves["time"]):
            raise FitError(f"{name}.dat is not on the time grid of the first deck")
        waves.update(part)
    log = simulate(folder, f"{prefix}turn_on",
                   turn_on_deck(f"{setting['title']}: switch turn-on level",
                                setting["header"], setting["netlist"], root, setting["vdd"]))
    level = read_figures(log, ["turn_on_v"])["turn_on_v"]
    if not 0 < level < setting["vdd"]:
        raise FitError(f"turn-on level {level:.4g} V lies outside the supply")
    names = [[f"lom{n}_{k}" for k in range(PATHS)] for n in range(count)]
    time = waves["time"]
    anchors = [first_rise(time, waves[row[0]], level, SETTLE_START) for row in names]
    anchor = float(np.median(anchors))
    lines = [[waves[name] for name in row] for row in names]
    rise, fall = edge_table(time, lines, level, anchor)
    return level, rise, fall, period_gates(time, lines, anchor)


def combiner_weights(values, driven, count):
    """Each output's weights of its TIAs from the branch currents that the deck printed."""
    def series(name, output, side):
        return np.array([values[f"{name}_{output}{side}_{n}"] - values[f"base_{output}{side}_{n}"]
                         for n in range(count)])

    weights = {}
    for output in OUTPUTS:
        branch = {tia: (series(plus, output, "p"), series(minus, output, "n"))
                  for tia, (plus, minus) in BRANCHES[output].items()}
        plus, minus = FEEDBACK[output]
        feedback = (series(plus, output, "p"), series(minus, output, "n"))
        weights[output] = fit_weights(branch, feedback)
    return weights


def run_combiner(setting, root, count):
    text, driven = combiner_deck(f"{setting['title']}: combiners with held summing nodes",
                                 setting["header"], setting["netlist"], root, count, setting["vdd"])
    log = simulate(setting["folder"], f"{setting['prefix']}combiner", text)
    names = [f"{name}_{output}{side}_{n}" for name in ["base"] + driven
             for output in OUTPUTS for side in "pn" for n in range(count)]
    return combiner_weights(read_figures(log, names), driven, count)


def run_amplifier(setting, root, count):
    text = amplifier_deck(f"{setting['title']}: TIAs with their R2 pairs and loads",
                          setting["header"], setting["netlist"], root, count)
    log = simulate(setting["folder"], f"{setting['prefix']}amplifier", text)
    names = [f"{side}_{n}" for side in ("plus", "minus") for n in range(count)]
    values = read_figures(log, names)
    plus = np.array([values[f"plus_{n}"] for n in range(count)])
    minus = np.array([values[f"minus_{n}"] for n in range(count)])
    if np.any(plus <= 0) or np.any(minus <= 0):
        raise FitError("a TIA path has no transimpedance")
    return plus, minus


def waveform_responses(gates, front):
    """Each path's response at f_LO, 3 f_LO and 5 f_LO from one instance's gate waveforms."""
    if gates.shape != (PATHS, PERIOD_SAMPLES):
        raise FitError(f"gate waveforms of shape {gates.shape}")
    rows = np.interp(gates, front["gate"], front["conductance"])
    return model.waveform_responses(rows, 1 / T_LO, IF_FREQUENCY, front["r_o"], front["c_x"],
                                    front["c_c"], front["c_m"])


def nominal_part(level, rise, fall, gates, weights, plus, minus, front):
    """Edges, responses, signed gains and figures of the part that the mean of each block makes.

    The HR figures take each path's response from the first instance's
    conduction waveforms, and the pulse figures hard pulses at the mean edges.
    """
    ideal_rise, ideal_fall = model.ideal_edges()
    gains = {output: nominal_gains({tia: float(values.mean())
                                    for tia, values in weights[output].items()},
                                   float(plus.mean()), float(minus.mean()), output)
             for output in OUTPUTS}
    edges_rise = ideal_rise + rise.mean(axis=0)
    edges_fall = ideal_fall + fall.mean(axis=0)
    responses = waveform_responses(gates[0], front)
    centre, width = even_odd_terms(rise, fall)
    figures = {}
    for n in (3, 5):
        for output in OUTPUTS:
            figures[f"hr{n}_{output}_db"] = model.waveform_rejection_db(gains[output], responses, n)
        figures[f"hr{n}_db"] = min(figures[f"hr{n}_{output}_db"] for output in OUTPUTS)
        for output in OUTPUTS:
            figures[f"hr{n}_{output}_pulse_db"] = model.rejection_db(gains[output], edges_rise,
                                                                    edges_fall, n)
    i_weights = weights["i"]
    figures.update({
        "weight": float(np.mean([i_weights[1].mean(), i_weights[3].mean()]) / i_weights[0].mean()),
        "turn_on_v": level,
        "width_on_ps": float((fall - rise).mean() + T_LO / PATHS) * 1e12,
        "centre_mean_ps": float(centre.mean()) * 1e12,
        "width_mean_ps": float(width.mean()) * 1e12,
        "transimpedance_ohm": float(np.concatenate([plus, minus]).mean()),
        "r_o_ohm": front["r_o"],
        "c_x_ff": front["c_x"] * 1e15,
        "c_c_pf": front["c_c"] * 1e12,
        "c_m_ff": front["c_m"] * 1e15,
    })
    # the factor of each harmonic from hard pulses at the mean edges to the responses
    for n, scale in model.pulse_scales(responses, edges_rise, edges_fall).items():
        figures[f"pulse_scale_{n}"] = abs(scale)
    return edges_rise, edges_fall, responses, gains, figures


def degrees_of_freedom(generators, combiners, amplifiers):
    """Degrees of freedom of each fitted sigma, for the count of instances behind it."""
    basis = edge_basis()
    taken = np.trace(basis @ np.linalg.solve(basis.T @ basis, basis.T)) / (2 * PATHS)
    return {
        "edge": (generators - 1) * (1 - taken),
        "centre": generators - 1,
        "width": generators - 1,
        "weight": combiners - 1,
        "path": amplifiers - amplifiers // TIAS_PER_BIAS,
    }


def mismatch_spread(nominal, rise, fall, weights, plus, minus, uncertain=True):
    """The spread that the trials draw: the nominal part, and random sigmas of the instances.

    nominal holds the nominal part's edges, responses and gains (edges_rise,
    edges_fall, responses, gains), responses None for hard pulses. The sigmas
    are taken about the instances' own mean, so a mean that the few instances
    happen to hold is not taken as systematic.
    """
    edges_rise, edges_fall, responses, gains = nominal
    fit = fit_edges(rise, fall)
    sigma_weight = {output: [relative_sigma(weights[output][tia], f"{output} weight {tia}")
                             if tia in weights[output] else 0.0
                             for tia in range(PATHS // 2)]
                    for output in OUTPUTS}
    # the four TIAs on one rx_bias share its reference and VCM, as in one receiver,
    # so only their spread about their own mean is mismatch between paths
    sigma_plus = relative_sigma(plus, "plus-input gain", group=TIAS_PER_BIAS)
    sigma_minus = relative_sigma(minus, "minus-input gain", group=TIAS_PER_BIAS)
    degrees = degrees_of_freedom(rise.shape[0], len(weights["i"][0]), len(plus)) if uncertain else None
    spread = model.Spread(
        rise=edges_rise, fall=edges_fall,
        sigma_rise=fit["sigma_rise"], sigma_fall=fit["sigma_fall"],
        sigma_centre=fit["centre_sigma"], sigma_width=fit["width_sigma"],
        gain_i=gains["i"], gain_q=gains["q"],
        sigma_weight_i=sigma_weight["i"], sigma_weight_q=sigma_weight["q"],
        sigma_path=np.where(np.arange(PATHS) < 4, sigma_plus, sigma_minus),
        degrees=degrees, responses=responses)
    return spread, fit, sigma_weight, (sigma_plus, sigma_minus)


def percentiles(trials, name=""):
    """5th percentile of each output, and the worse of the two, of a draw."""
    figures = {}
    for n in (3, 5):
        for output in OUTPUTS:
            figures[f"hr{n}_{output}{name}_p5_db"] = model.percentile(trials[f"hr{n}_{output}"])
        figures[f"hr{n}{name}_p5_db"] = min(figures[f"hr{n}_{output}{name}_p5_db"]
                                           for output in OUTPUTS)
    return figures


def run_blocks(setting, root, generators, combiners, amplifiers):
    level, rise, fall, gates = run_generator(setting, root, generators)
    weights = run_combiner(setting, root, combiners)
    plus, minus = run_amplifier(setting, root, amplifiers)
    return level, rise, fall, gates, weights, plus, minus


def run_front_end(setting):
    try:
        header = Path(setting["header"]).read_text()
    except OSError as error:
        raise FitError(f"header {setting['header']}: {error.strerror}") from None
    return model_bench.front_end(setting["folder"], header, setting["netlist"], setting["prefix"])


def bench(setting, root, nominal):
    if nominal:
        *_, figures = nominal_part(*run_blocks(setting, root, 1, 1, 1), run_front_end(setting))
        return figures

    # the nominal part from mismatch-free decks of the same corner, then the instances
    clean = nominal_setting(setting)
    edges_rise, edges_fall, responses, gains, figures = nominal_part(
        *run_blocks(clean, root, 1, 1, 1), run_front_end(clean))
    level, rise, fall, _, weights, plus, minus = run_blocks(setting, root, GENERATORS,
                                                            COMBINERS, AMPLIFIERS)
    spread, fit, sigma_weight, sigma_gain = mismatch_spread(
        (edges_rise, edges_fall, responses, gains), rise, fall, weights, plus, minus)

    # the printed rows carry each sigma's own fit spread, the plain draw takes them as exact
    result = percentiles(model.draw(spread, TRIALS, setting["seed"]))
    spread.degrees = None
    result.update(percentiles(model.draw(spread, TRIALS, setting["seed"]), "_plain"))

    edge_sigmas = np.concatenate([fit["sigma_rise"], fit["sigma_fall"]])
    largest, smallest = worst(edge_sigmas)
    result.update({
        "hr3_nominal_db": figures["hr3_db"],
        "hr5_nominal_db": figures["hr5_db"],
        "nominal_centre_ps": figures["centre_mean_ps"],
        "nominal_width_ps": figures["width_mean_ps"],
        "centre_mean_ps": fit["centre_mean"] * 1e12,
        "centre_sigma_ps": fit["centre_sigma"] * 1e12,
        "width_mean_ps": fit["width_mean"] * 1e12,
        "width_sigma_ps": fit["width_sigma"] * 1e12,
        "edge_sigma_max_ps": largest * 1e12,
        "edge_sigma_min_ps": smallest * 1e12,
    })
    for output in OUTPUTS:
        for tia, sigma in enumerate(sigma_weight[output]):
            if tia in weights[output]:
                result[f"weight_sigma_{output}{tia}_pct"] = sigma * 100
    result["path_gain_sigma_max_pct"] = worst(sigma_gain)[0] * 100
    for name in ("weight", "turn_on_v", "width_on_ps", "transimpedance_ohm", "r_o_ohm", "c_x_ff",
                 "c_c_pf", "c_m_ff", "pulse_scale_1", "pulse_scale_3", "pulse_scale_5"):
        result[name] = figures[name]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m rx315.hr_bench",
        description="HR3 and HR5 on I and Q from mismatch decks of the generator, the combiner and one TIA")
    parser.add_argument("--nominal", action="store_true",
                        help="one instance of each block and no trials")
    arguments = parser.parse_args(argv)
    try:
        setting = environment(arguments.nominal)
        figures = bench(setting, Path.cwd().resolve(), arguments.nominal)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise FitError(f"{name} is not finite")
    except (FitError, ModelError, WaveError, gain.ModelError, model_bench.BenchError) as error:
        print(f"hr: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
