import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("fingers", Path(__file__).parents[1] / "layout" / "fingers.py")
fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(fingers)

NETLIST = """* rx_lo, extracted by Magic
.subckt inv A Y VDD VSS
Cw0 A Y 1.5e-16
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.6 ps=4 w=2 l=0.15
X1 VSS A Y VSS sky130_fd_pr__nfet_01v8 ad=0.9 pd=6 as=0.3 ps=2 w=2 l=0.15
X2 Y A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.6 pd=4.33 as=1.2k ps=8 w=4 l=0.15
X3 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.15 pd=1.5 as=0.15 ps=1.5 w=1 l=0.15
.ends
"""


def instances(text):
    found = {}
    for line in text.splitlines():
        if line[:1] == "X":
            fields = line.split()
            found[fields[0]] = (fields[1:6], dict(field.split("=") for field in fields[6:]))
    return found


def test_parallel_fingers_become_one_instance():
    merged = instances(fingers.merge(NETLIST))
    assert sorted(merged) == ["X0", "X2", "X3"]

    # X1 runs source to drain against X0, so its drain area joins X0's source
    nets, params = merged["X0"]
    assert nets == ["VSS", "A", "Y", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert (params["mult"], params["m"], params["w"], params["l"]) == ("2", "2", "2", "0.15")
    assert float(params["ad"]) == pytest.approx(0.75)
    assert float(params["as"]) == pytest.approx(0.3)
    assert float(params["pd"]) == pytest.approx(5)
    assert float(params["ps"]) == pytest.approx(2)


def test_single_fingers_and_other_widths_stay_as_they_are():
    merged = instances(fingers.merge(NETLIST))
    assert "m" not in merged["X3"][1] and "mult" not in merged["X3"][1]
    assert merged["X3"][1]["w"] == "1"
    # a lone finger is still written drain first in net order, with its areas swapped along
    assert merged["X2"][0][:3] == ["VDD", "A", "Y"]
    assert float(merged["X2"][1]["ad"]) == pytest.approx(1200)
    assert float(merged["X2"][1]["as"]) == pytest.approx(0.6)


def test_order_of_fingers_does_not_matter():
    lines = NETLIST.splitlines()
    swapped = "\n".join(lines[:3] + [lines[4], lines[3]] + lines[5:])
    first = instances(fingers.merge(NETLIST))["X0"][1]
    second = instances(fingers.merge(swapped))["X1"][1]
    assert first == second


def test_other_lines_pass_through():
    merged = fingers.merge(NETLIST)
    assert "Cw0 A Y 1.5e-16" in merged
    assert merged.startswith("* rx_lo, extracted by Magic\n.subckt inv A Y VDD VSS\n")
    assert merged.rstrip().endswith(".ends")


@pytest.mark.parametrize(
    "line",
    [
        "X9 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2x l=0.15",
        "X9 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2",
        "X9 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=2 l=0.15 m=2",
        "X9 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=4 l=0.15 nf=2",
        "X9 Y A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w 2 l=0.15",
        "+ w=2",
    ],
)
def test_garbled_transistor_fails(line):
    broken = NETLIST.replace(".ends", line + "\n.ends")
    with pytest.raises(fingers.NetlistError):
        fingers.merge(broken)


@pytest.mark.parametrize("text", [NETLIST.replace(".ends\n", ""), ".ends\n", NETLIST + ".subckt a\n.subckt b\n"])
def test_broken_subcircuit_fails(text):
    with pytest.raises(fingers.NetlistError):
        fingers.merge(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        fingers.main(["fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
