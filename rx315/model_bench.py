import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from rx315 import gain, rx_figures
from rx315.fourier import fit_window
from rx315.waves import WaveError, db, read, report, run_dir

ROOT = Path(__file__).resolve().parents[1]
SOURCE_LINE = ".param rsource=4.6k"
F_LO = 315e6
F_RF = 320e6
F_IF = 5e6
LO_PERIODS = 2

# the rx deck stopped at 300 ns, with the fit over its last 200 ns
RX_STOP = ("tran 20p 400n", "tran 20p 300n")
RX_FIT = (100e-9, 300e-9)

# the same start-up settings as signoff's own runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# devices that the decks copy from the receiver, deck instance against rx315 instance
COPIES = {
    "passives": {
        "xr2": "XR2_0", "xrf": "XRF_0", "xc2": "XC2_0", "xcc": "XCC", "xcf": "XCF_0", "xcfeed": "XCF",
    },
    "lna": {"cbx": "CB_X"},
    "tia": {
        "xr2_0": "XR2_0", "xr2_4": "XR2_4", "xc2_0": "XC2_0", "xc2_4": "XC2_4",
        "xrf_0": "XRF_0", "xrf_4": "XRF_4", "xcf_0": "XCF_0", "xcf_4": "XCF_4",
        "cbp": "CB_O0P", "cbn": "CB_O0N",
    },
}

# wire and bottom-plate estimates of rx315 that the model adds to the decks' nodes
WIRES = ("CW_M", "CW_RFIN", "CW_FB", "CB_FB")


class BenchError(RuntimeError):
    pass


def sizes(text, instance):
    """Model name and w, l of one instance line, or the value of a plain capacitor."""
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].lower() != instance.lower():
            continue
        if instance[0].lower() == "c" and len(fields) >= 4:
            return fields[3].lower()
        model = next((field for field in fields if field.startswith("sky130_")), None)
        if model is None:
            raise BenchError(f"{instance} is not a kit device")
        return model, sorted(field for field in fields if field.startswith(("w=", "l=")))
    raise BenchError(f"no instance {instance}")


def farads(value):
    """A SPICE capacitance such as 100f."""
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpnu]?)", value)
    if not match:
        raise BenchError(f"capacitance {value!r}")
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[match.group(2)]
    return float(match.group(1)) * scale


def check_copies(receiver, decks, copies=COPIES):
    """Refuse a deck whose copy of a receiver device has drifted from spice/rx315.spice."""
    for deck, pairs in copies.items():
        for copy, original in pairs.items():
            if sizes(decks[deck], copy) != sizes(receiver, original):
                raise BenchError(f"{deck}.sp: {copy} differs from {original} of rx315")


# ngspice lowercases the netlist, so a path with capitals would not reach Icarus. The
# sequencer's image is copied beside each deck under a lowercase name, as signoff does
SEQUENCER = ("$ROOT/build/rx_seq.vvp", "./rx_seq.vvp")


def inline(path, seen=()):
    """Deck text with every relative .include read in place and $ROOT filled in."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().replace(*SEQUENCER).replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            lines.append(inline(ROOT / match.group(1), seen + (path,)))
        else:
            lines.append(line)
    return "\n".join(lines)


def compose(source, target, header, netlist, change=None):
    """The deck of source with the header and netlist, changed by an (old, new) pair or a function of its body."""
    title, _, body = inline(source).partition("\n")
    if callable(change):
        body = change(body)
    elif change:
        old, new = change
        if body.count(old) != 1:
            raise BenchError(f"{source.name} holds '{old}' {body.count(old)} times, not once")
        body = body.replace(old, new)
    target.write_text(f"{title}\n{header}\n.include {netlist}\n{body}\n")


def log_errors(text):
    """Lines of an ngspice log that void its run: errors, and a co-simulator that could not load."""
    return [line for line in text.splitlines()
            if line.lower().startswith("error") or "unable to open input file" in line.lower()]


def simulate(name, source, folder, header, netlist, change=None):
    deck = folder / f"{name}.sp"
    compose(source, deck, header, netlist, change)
    if SEQUENCER[1] in deck.read_text():
        image = ROOT / "build" / "rx_seq.vvp"
        if not image.is_file():
            raise BenchError(f"{name}: no {image}, make rtl builds it")
        shutil.copyfile(image, folder / Path(SEQUENCER[1]).name)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    errors = log_errors(text)
    if errors:
        raise BenchError(f"{name}: {errors[0]} (see {log})")
    return text


def values(text, name, count=1):
    """Numbers echoed as 'name = a b ...'; a missing or empty line fails."""
    found = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{len(found)} lines '{name} = ...' in the log")
    try:
        numbers = [float(field) for field in found[0].split()]
    except ValueError:
        raise BenchError(f"{name} = {found[0]!r} is not numeric") from None
    if len(numbers) != count or not np.all(np.isfinite(numbers)):
        raise BenchError(f"{name} = {found[0]!r}, {count} numbers expected")
    return numbers if count > 1 else numbers[0]


def table(path, columns):
    """A wrdata file whose first column is its sweep, as a dict of columns."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    names = path.read_text().partition("\n")[0].split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 16:
        raise BenchError(f"{path}: {data.shape} for {len(names)} columns")
    missing = [name for name in columns if name not in names]
    if missing:
        raise BenchError(f"{path}: missing columns {', '.join(missing)}")
    return {name: data[:, names.index(name)] for name in columns}


def conduction(lo_waves, gate, conductance, f_lo=F_LO, periods=LO_PERIODS):
    """Conductance of each switch over one LO period, the mean of the last whole periods."""
    time = lo_waves["time"]
    dt = float(np.median(np.diff(time)))
    samples = int(round(1 / (f_lo * dt)))
    if abs(samples * dt * f_lo - 1) > 0.01:
        raise BenchError(f"LO period is not a whole number of {dt:g} s steps")
    if len(time) < periods * samples:
        raise BenchError(f"LO record holds fewer than {periods} periods")
    if np.any(np.diff(gate) <= 0):
        raise BenchError("switch sweep is not monotonic in gate voltage")
    rows = []
    for path in range(gain.PATHS):
        wave = lo_waves[f"lom{path}"][-periods * samples:]
        rows.append(np.interp(wave, gate, conductance).reshape(periods, samples).mean(axis=0))
    return np.array(rows)


def parameters(folder, logs, vdd, wires):
    y21 = complex(*values(logs["lna"], "y21", 2))
    y11 = complex(*values(logs["lna"], "y11", 2))
    y22 = complex(*values(logs["lna"], "y22", 2))
    zt = complex(*values(logs["tia"], "zt", 2))
    sweep = table(folder / "switch.dat", ("gate", "conductance"))
    omega = 2 * np.pi * F_RF
    bank = values(logs["switch"], "cm_f")
    return {
        "gm": abs(y21),
        "ro": 1 / y22.real,
        "cx": y22.imag / omega,
        "y11": y11,
        "cin": y11.imag / omega,
        "gate": sweep["gate"],
        "conductance": np.maximum(sweep["conductance"], 0.0),
        "ron": 1 / float(np.interp(vdd, sweep["gate"], sweep["conductance"])),
        # the wire estimates from rx315.spice ride on the bank's own capacitance
        "cm": bank + wires["CW_M"],
        "cfb": bank + wires["CW_FB"] + wires["CB_FB"],
        "cw_rfin": wires["CW_RFIN"],
        "ch": values(logs["switch"], "ch_f"),
        "cc": values(logs["passives"], "cc_f"),
        "cfeed": values(logs["passives"], "cfeed_f"),
        "r2": values(logs["passives"], "r2_ohm"),
        "rf": values(logs["passives"], "rf_ohm"),
        "c2": values(logs["passives"], "c2_f"),
        "cf": values(logs["passives"], "cf_f"),
        "r2_noise": values(logs["passives"], "r2_noise"),
        "rf_noise": values(logs["passives"], "rf_noise"),
        "zt": zt,
        "combiner": values(logs["combiner"], "combiner_gain"),
        "combiner_noise": {
            output: values(logs["combiner"], f"combiner_noise_{output}") for output in ("i", "q")
        },
        "lna_noise": [values(logs["lna"], f"noise_{n}") for n in (1,) + gain.FOLDED],
        "tia_noise": values(logs["tia"], "tia_noise"),
    }


FRONT_END = ("lna", "switch", "passives")


def front_end(folder, header, netlist, prefix=""):
    """r_o, C_X, Cc, C_M and the switch's conductance sweep at the corner, from the model's decks.

    header is the text of the corner's header. The decks are written as
    prefix + name in folder, and the switch sweep goes to its switch.dat.
    """
    (folder / ".spiceinit").write_text(SPICEINIT)
    logs = {name: simulate(prefix + name, ROOT / "benches" / "model" / f"{name}.sp", folder,
                           header, netlist)
            for name in FRONT_END}
    receiver = (ROOT / "spice" / "rx315.spice").read_text()
    copies = {deck: pairs for deck, pairs in COPIES.items() if deck in FRONT_END}
    check_copies(receiver, {deck: (ROOT / "benches" / "model" / f"{deck}.sp").read_text()
                            for deck in copies}, copies)
    return front_values(folder, logs, farads(sizes(receiver, "CW_M")))


def front_values(folder, logs, wire_m):
    """r_o, C_X, Cc, C_M with the wire estimate of M, and the switch's sweep, from the front-end logs."""
    y22 = complex(*values(logs["lna"], "y22", 2))
    sweep = table(folder / "switch.dat", ("gate", "conductance"))
    return {
        "r_o": 1 / y22.real,
        "c_x": y22.imag / (2 * np.pi * F_RF),
        "c_c": values(logs["passives"], "cc_f"),
        "c_m": values(logs["switch"], "cm_f") + wire_m,
        "gate": sweep["gate"],
        "conductance": np.maximum(sweep["conductance"], 0.0),
    }


def combiner_ratio(text):
    """Feedback over main input resistance of the I summer, from the unit counts of rx_hrc."""
    subcircuits = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        units = re.findall(r"^x\S+\s.*sky130_fd_pr__res_high_po\s+(.*)$", match.group(0),
                           re.MULTILINE | re.IGNORECASE)
        subcircuits[match.group(1).lower()] = units
    counts = []
    for instance in ("XI0P", "XIFP"):
        found = re.findall(rf"^{instance}\s.*\s(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
        if len(found) != 1 or found[0].lower() not in subcircuits:
            raise BenchError(f"rx_hrc: no single {instance} on a string of units")
        counts.append(subcircuits[found[0].lower()])
    sizes_found = {" ".join(sorted(unit.split())) for units in counts for unit in units}
    if len(sizes_found) != 1 or not all(counts):
        raise BenchError(f"rx_hrc: the main and feedback strings hold units of sizes {sorted(sizes_found)}")
    main, feedback = (len(units) for units in counts)
    return feedback / main


def source_admittance(folder, logs, lo_waves, wires):
    """Admittance of the mixer at one TIA input at f_IF, from the front-end decks and the LO record."""
    front = front_values(folder, logs, wires["CW_M"])
    rows = conduction(lo_waves, front.pop("gate"), front.pop("conductance"))
    return gain.baseband_admittance(rows, F_LO, F_IF, c_h=values(logs["switch"], "ch_f"), **front)


def thermal_ratio(density, ohms, celsius):
    """Noise power of a resistor over 4kTR, which the kit's poly resistors must reach."""
    return density ** 2 / (4 * gain.BOLTZMANN * (celsius + 273.15) * ohms)


def transistor_gain(waves, start=RX_FIT[0], stop=RX_FIT[1]):
    """cg_db of the rx bench, over a window of whole 5 MHz cycles."""
    i_out, _ = rx_figures.baseband(waves)
    rf = fit_window(waves, "rfin", F_RF, start, stop)
    tone = fit_window(waves, i_out, F_IF, start, stop)
    if rf.amplitude == 0:
        raise BenchError("no tone at RFIN")
    return db(tone.amplitude / rf.amplitude)


def noise_figures(outputs, cg):
    """Noise figure of each output and of the worse one, its shares, and their densities at I."""
    if sorted(outputs) != ["i", "q"]:
        raise BenchError(f"outputs {sorted(outputs)}, not i and q")
    worse, nf_db = gain.worse_output(outputs)
    rows = {f"nf_est_{output}_db": gain.noise_figure_db(shares) for output, shares in outputs.items()}
    rows.update({f"nf_{group}_share": share for group, share in outputs[worse].items()})
    densities = gain.output_noise(outputs["i"], cg)
    rows.update({f"out_{group}_nv": 1e9 * density for group, density in densities.items()})
    # an estimate from .noise of each block, since ngspice has no periodic noise analysis
    rows["nf_est_db"] = nf_db
    return rows


def figures(part, cg_transistor_db, celsius):
    r2 = part["r2"]
    tia_loop = abs(part["zt"]) / (r2 * gain.pole(F_IF, r2, part["c2"]))
    rows = conduction(part["lo"], part["gate"], part["conductance"])
    shared = dict(r_o=part["ro"], c_x=part["cx"], c_c=part["cc"], c_m=part["cm"])
    mixer = gain.mixer_factor(rows, F_LO, F_RF, r_on=part["ron"], **shared)
    folds = [gain.folding(rows, F_LO, F_IF, harmonic=n, **shared) for n in gain.FOLDED]

    circuit = dict(
        gm=part["gm"], r_o=part["ro"], c_x=part["cx"], r_on=part["ron"], c_c=part["cc"],
        r2=r2, c2=part["c2"], f_rf=F_RF, f_if=F_IF,
    )
    feedback = part["ratio"]
    plain = gain.conversion_gain(**circuit, ratio=feedback)
    model = gain.conversion_gain(
        **circuit, mixer=mixer, combiner=part["combiner"] / feedback, tia=tia_loop, ratio=feedback,
    )

    # the feedback bank is the same rx_npath on the same lo route as the main bank
    y_feedback = gain.feedback_admittance(
        rows, F_LO, F_RF, c_feed=part["cfeed"], c_node=part["cfb"],
        r_base=part["rf"], c_base=part["cf"] + part["ch"],
    )
    y_in = part["y11"] + y_feedback + 2j * np.pi * F_RF * part["cw_rfin"]

    kelvin = celsius + 273.15
    switch = [
        gain.switch_noise(part["ron"], kelvin, frequency, **shared)
        for frequency in [F_RF] + [n * F_LO + F_IF for n in gain.FOLDED]
    ]
    common = dict(
        lna_density=part["lna_noise"][0], lna_fold_density=part["lna_noise"][1:],
        switch_density=switch[0], switch_fold_density=switch[1:], gm=part["gm"], folds=folds,
        y_in=y_in, tia_density=part["tia_noise"], cg=model, combiner=part["combiner"],
        rf_density=part["rf_noise"] / part["rf"], r_f=part["rf"], r_on=part["ron"], mixer=mixer,
    )
    outputs = {
        output: gain.noise_factor(**common, combiner_density=density)
        for output, density in part["combiner_noise"].items()
    }

    # the poly resistors must show their thermal noise, or the estimate is void
    r2_ratio = thermal_ratio(part["r2_noise"], r2, celsius)
    rf_ratio = thermal_ratio(part["rf_noise"], part["rf"], celsius)
    for name, ratio in (("R2", r2_ratio), ("RF", rf_ratio)):
        if not 0.8 < ratio < 1.25:
            raise BenchError(f"{name} makes {ratio:.3f} of its thermal noise in .noise")

    cg_model_db = db(model)
    return {
        "gm_ms": 1e3 * part["gm"],
        "ro_ohm": part["ro"],
        "cx_ff": 1e15 * part["cx"],
        "cin_ff": 1e15 * part["cin"],
        "ron_ohm": part["ron"],
        "cm_ff": 1e15 * part["cm"],
        "cc_pf": 1e12 * part["cc"],
        "r2_ohm": r2,
        "c2_pf": 1e12 * part["c2"],
        "rf_ohm": part["rf"],
        "cf_pf": 1e12 * part["cf"],
        "ch_pf": 1e12 * part["ch"],
        "cfeed_pf": 1e12 * part["cfeed"],
        "cfb_ff": 1e15 * part["cfb"],
        "mixer_factor": mixer,
        "mixer_loss_db": db(mixer / gain.MIXER_IDEAL),
        "division_db": db(gain.division(F_RF, part["ro"], part["cx"], part["ron"], part["cc"])),
        "pole_db": db(gain.pole(F_IF, r2, part["c2"])),
        "pole_mhz": 1e-6 * gain.corner_frequency(r2, part["c2"]),
        "tia_loop_db": db(tia_loop),
        "combiner_ratio": feedback,
        "combiner_loop_db": db(part["combiner"] / feedback),
        "fold_7": folds[0],
        "fold_9": folds[1],
        "zfb_ohm": abs(1 / y_feedback),
        "zfb_real_ohm": (1 / y_feedback).real,
        "zfb_imag_ohm": (1 / y_feedback).imag,
        "zin_open_ohm": abs(1 / y_in),
        "source_ohm": 1 / part["y_source"].real,
        "source_ff": 1e15 * part["y_source"].imag / (2 * np.pi * F_IF),
        "lna_noise_pa": 1e12 * part["lna_noise"][0],
        "switch_noise_pa": 1e12 * switch[0],
        "tia_noise_nv": 1e9 * part["tia_noise"],
        "combiner_noise_i_nv": 1e9 * part["combiner_noise"]["i"],
        "combiner_noise_q_nv": 1e9 * part["combiner_noise"]["q"],
        "r2_noise_ratio": r2_ratio,
        "rf_noise_ratio": rf_ratio,
        "cg_plain_db": db(plain),
        "cg_model_db": cg_model_db,
        "cg_transistor_db": cg_transistor_db,
        "cg_error_db": gain.agreement_db(cg_model_db, cg_transistor_db),
        **noise_figures(outputs, model),
    }


def signoff_inputs():
    """The run folder, with its start-up file written, the header's text and the netlist's path."""
    folder = run_dir()
    header_path = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header_path or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder, Path(header_path).read_text(), netlist


def main():
    folder, header, netlist = signoff_inputs()
    vdd = float(os.environ["SIGNOFF_VDD"])
    celsius = float(os.environ["SIGNOFF_TEMP"])
    receiver = (ROOT / "spice" / "rx315.spice").read_text()
    check_copies(
        receiver,
        {deck: (ROOT / "benches" / "model" / f"{deck}.sp").read_text() for deck in COPIES},
    )

    decks = ROOT / "benches" / "model"
    logs = {}
    for name in FRONT_END + ("lo",):
        logs[name] = simulate(name, decks / f"{name}.sp", folder, header, netlist)
    wires = {name: farads(sizes(receiver, name)) for name in WIRES}
    lo_waves = read(folder / "lo.dat", [f"lom{path}" for path in range(gain.PATHS)])

    # the TIA deck's inputs see the mixer's own baseband source
    y_source = source_admittance(folder, logs, lo_waves, wires)
    change = (SOURCE_LINE, SOURCE_LINE.replace("4.6k", f"{1 / y_source.real:.6g}"))
    logs["tia"] = simulate("tia", decks / "tia.sp", folder, header, netlist, change)
    logs["combiner"] = simulate("combiner", decks / "combiner.sp", folder, header, netlist)

    part = parameters(folder, logs, vdd, wires)
    part["lo"] = lo_waves
    part["y_source"] = y_source
    part["ratio"] = combiner_ratio((ROOT / "spice" / "rx_hrc.spice").read_text())

    simulate("rx", ROOT / "benches" / "rx.sp", folder, header, netlist, RX_STOP)
    cg_db = transistor_gain(read(folder / "rx.dat", rx_figures.COLUMNS))
    report(figures(part, cg_db, celsius))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError, gain.ModelError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
