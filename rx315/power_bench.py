import sys

import numpy as np

from rx315 import rx_figures
from rx315.model_bench import ROOT, BenchError, signoff_inputs, simulate
from rx315.waves import WaveError, read, report, window

# blocks of rx315 that draw from VDD, by instance
BLOCKS = {
    "XBIAS": "bias",
    "XLNA": "lna",
    "XLO": "lo",
    "XTIA0": "tia", "XTIA1": "tia", "XTIA2": "tia", "XTIA3": "tia",
    "XAMPI": "combiner", "XAMPQ": "combiner",
}
GROUPS = ("bias", "lna", "lo", "tia", "combiner")
SAVE_LINE = "save v(rfin) i(vmeas) v(ioutp) v(ioutn) v(qoutp) v(qoutn) i(vdd) v(vdd)"
WRITE_LINE = "wrdata rx.dat rfin iin ioutp ioutn qoutp qoutn idd vsup"

# the sum of the blocks and the reference must give the supply's own power
TOLERANCE = 1e-3


def ammeter(group):
    return f"vpower_{group}"


def split_supplies(deck, blocks=BLOCKS, groups=GROUPS):
    """The receiver deck with each block fed from VDD through its own ammeter inside rx315.

    Every device line of rx315 that touches VDD must be one of blocks, so that no
    current is left out of the groups.
    """
    lines = []
    inside = False
    seen = set()
    for line in deck.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "rx315"]:
            if inside or seen:
                raise BenchError("rx315 is defined twice")
            inside = True
        elif inside and words[:1] == [".ends"]:
            lines.extend(f"{ammeter(group)} VDD VDD_{group} 0" for group in groups)
            inside = False
        elif inside and words and words[0] in blocks:
            if words.count("VDD") != 1:
                raise BenchError(f"{words[0]} has {words.count('VDD')} VDD pins, not one")
            line = " ".join(f"VDD_{blocks[words[0]]}" if word == "VDD" else word for word in words)
            seen.add(words[0])
        elif inside and "VDD" in words[1:]:
            raise BenchError(f"{words[0]} draws from VDD outside the listed blocks")
        lines.append(line)
    if inside:
        raise BenchError("rx315 has no .ends")
    missing = sorted(set(blocks) - seen)
    if missing:
        raise BenchError(f"rx315 lacks {', '.join(missing)}")
    return "\n".join(lines)


def add_outputs(deck, groups=GROUPS):
    currents = " ".join(f"i(v.xdut.{ammeter(group)})" for group in groups)
    lets = "\n".join(f"let i_{group} = i(v.xdut.{ammeter(group)})" for group in groups)
    names = " ".join(f"i_{group}" for group in groups)
    for old, new in ((SAVE_LINE, f"{SAVE_LINE} {currents}"),
                     (WRITE_LINE, f"{WRITE_LINE}\n{lets}\nwrdata power.dat vsup idd {names}")):
        if deck.count(old) != 1:
            raise BenchError(f"the rx deck holds '{old}' {deck.count(old)} times, not once")
        deck = deck.replace(old, new)
    return deck


def block_power(waves, reference_a, groups=GROUPS, start=rx_figures.FIT[0], stop=rx_figures.FIT[1]):
    """Mean power of each group over the fit window in mW, with the reference and the total."""
    settled = window(waves, start, stop)
    supply = settled["vsup"]
    figures = {f"power_{group}_mw": 1000 * float(np.mean(settled[f"i_{group}"] * supply))
               for group in groups}
    figures["power_reference_mw"] = 1000 * reference_a * float(np.mean(supply))
    figures["power_mw"] = 1000 * float(np.mean(settled["idd"] * supply))
    parts = sum(value for name, value in figures.items() if name != "power_mw")
    if not abs(parts - figures["power_mw"]) <= TOLERANCE * abs(figures["power_mw"]):
        raise BenchError(f"the blocks sum to {parts:.4f} mW, the supply gives {figures['power_mw']:.4f} mW")
    return figures


def reference_current(deck):
    for line in deck.splitlines():
        words = line.split()
        if words[:1] == ["Iref"]:
            if words[1:3] != ["vdd", "ibias"] or not words[3].endswith("u"):
                raise BenchError(f"unexpected reference line '{line}'")
            return float(words[3][:-1]) * 1e-6
    raise BenchError("the rx deck has no Iref")


def main():
    folder, header, netlist = signoff_inputs()
    simulate("power", ROOT / "benches" / "rx.sp", folder, header, netlist,
             lambda body: add_outputs(split_supplies(body)))
    waves = read(folder / "power.dat", ("vsup", "idd") + tuple(f"i_{group}" for group in GROUPS))
    report(block_power(waves, reference_current((folder / "power.sp").read_text())))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, WaveError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
