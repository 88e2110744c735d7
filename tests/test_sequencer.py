import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from rx315 import sequencer
from rx315.sequencer import SequencerError

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "seq_exit_no_lorst.patch"

LOG = """1421 ns exit: expected TMODE=0 TCLK=1 LORST=1 PATH=000, seen TMODE=0 TCLK=1 LORST=0 PATH=000
checks = 149
failures = 3
rx_seq_tb.sv:192: $finish called at 7111000 (1ps)
"""


# log parsing

def test_counts_read_from_a_log():
    assert sequencer.figure(LOG, "failures") == 3
    assert sequencer.figure(LOG, "checks") == 149


@pytest.mark.parametrize("log", [
    "checks = 149\n",
    "failures = 3\nfailures = 3\n",
    "failures = 3\nfailures = 0\n",
    "failures =\n",
    "failures = three\n",
    "failures = 3 of 149\n",
    "failures = -1\n",
    "failures=3\n",
    "",
])
def test_missing_doubled_or_garbled_line_fails(log):
    with pytest.raises(SequencerError):
        sequencer.figure(log, "failures")


# tools

@pytest.mark.parametrize("tool", ["IVERILOG", "VVP"])
def test_missing_tool_fails(tool, tmp_path, monkeypatch):
    monkeypatch.setattr(sequencer, tool, "no_such_simulator")
    with pytest.raises(SequencerError, match="no_such_simulator"):
        sequencer.bench_failures([sequencer.RTL], tmp_path)


def test_failing_tool_fails(tmp_path):
    with pytest.raises(SequencerError, match="status"):
        sequencer.run(["false"], tmp_path, tmp_path / "false.log")


def test_tool_past_its_limit_fails(tmp_path):
    with pytest.raises(SequencerError, match="limit"):
        sequencer.run(["sleep", "5"], tmp_path, tmp_path / "sleep.log", timeout=0.2)


def test_design_that_does_not_compile_fails(tmp_path):
    broken = tmp_path / "rx_seq.sv"
    broken.write_text(sequencer.RTL.read_text().replace("endmodule", ""))
    with pytest.raises(SequencerError, match="iverilog"):
        sequencer.bench_failures([broken], tmp_path)


@pytest.mark.parametrize("value", [None, "no_such_folder"])
def test_signoff_dir_unset_or_missing_fails(value, tmp_path, monkeypatch):
    if value is None:
        monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / value))
    with pytest.raises(SequencerError, match="SIGNOFF_DIR"):
        sequencer.signoff_dir()


# real runs

def test_bench_on_the_rtl(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "rx315.sequencer"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["failures = 0", "unknown_outputs = 0"]
    assert (tmp_path / "rx_seq_tb.log").is_file()
    assert (tmp_path / "rx_seq_reset_tb.log").is_file()


def test_planted_fault_is_caught(tmp_path):
    copy = tmp_path / "rtl" / "rx_seq.sv"
    copy.parent.mkdir()
    shutil.copy(sequencer.RTL, copy)
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(FAULT)], check=True)
    assert copy.read_text() != sequencer.RTL.read_text()
    assert sequencer.bench_failures([copy], tmp_path) > 0
