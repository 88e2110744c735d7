import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from rx315.sequencer import SequencerError, bench_failures

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "flow" / "rx_seq"
CONFIG = DESIGN / "config.mk"
TIMING = DESIGN / "timing.tcl"

PLATFORM = "sky130hd"
NAME = "rx_seq"
CORES = 2
TOOLS = ("make", "klayout", "iverilog", "vvp")
DEFINES = ("FUNCTIONAL", "UNIT_DELAY=#1")

FLOW_TIMEOUT = 1800
DRC_TIMEOUT = 900
TIMING_TIMEOUT = 300

ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.MULTILINE)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
DRC_THREADS = re.compile(r"^threads\(\d+\)$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def worst_slack(report: str, side: str) -> float:
    """The slack in nanoseconds on the report's one line 'worst slack SIDE N'."""
    values = [value for found, value in WORST_SLACK.findall(report) if found == side]
    if len(values) != 1:
        raise FlowError(f"{len(values)} lines 'worst slack {side}' in the timing report, one expected")
    try:
        slack = float(values[0])
    except ValueError:
        raise FlowError(f"garbled slack '{values[0]}' in the timing report") from None
    if not math.isfinite(slack):
        raise FlowError(f"slack '{values[0]}': no path was timed")
    return slack


def router_violations(log: str) -> int:
    """The detailed router's count after its last iteration."""
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowError("the detailed routing log has no violation count (DRT-0199)")
    return int(counts[-1])


def drc_violations(report: str) -> int:
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(report)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC report is not a KLayout report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError("the DRC report has no list of items")
    return len(items.findall("item"))


def one_thread_deck(deck: str) -> str:
    """The KLayout DRC deck with its thread count set to one."""
    single, count = DRC_THREADS.subn("threads(1)", deck)
    if count != 1:
        raise FlowError(f"{count} thread settings in the DRC deck, one expected")
    return single


def read(path: Path) -> str:
    if not path.is_file():
        raise FlowError(f"{path}: no such file")
    return path.read_text(errors="replace")


def run(command: list[str], folder: Path, log: Path, timeout: float, env=None):
    """Run command in its own process group with its output in log, and return wall and CPU seconds."""
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                       env=env, start_new_session=True)
        except OSError as error:
            raise FlowError(f"{command[0]} did not start: {error}") from None
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            stop(process)
            raise FlowError(f"{' '.join(command[:1] + command[-1:])} ran past {timeout} s, see {log}") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if status != 0:
        tail = "\n".join(read(log).splitlines()[-10:])
        raise FlowError(f"{command[0]} exited with status {status}, see {log}\n{tail}")
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return time.monotonic() - start, cpu


def stop(process: subprocess.Popen):
    # the flow's tools run under make, so the whole group is stopped
    for sent in (signal.SIGTERM, signal.SIGKILL):
        try:
            os.killpg(process.pid, sent)
        except ProcessLookupError:
            return
        try:
            process.wait(timeout=10)
            return
        except subprocess.TimeoutExpired:
            continue


def environment(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    path = Path(value).resolve()
    if not path.is_dir():
        raise FlowError(f"{name} {value} is not a folder")
    return path


class Flow:
    def __init__(self, folder: Path, flow_home: Path):
        self.folder = folder
        self.makefile = flow_home / "Makefile"
        self.work = folder / "orfs"
        self.results = self.work / "results" / PLATFORM / NAME / "base"
        self.logs = self.work / "logs" / PLATFORM / NAME / "base"
        self.reports = self.work / "reports" / PLATFORM / NAME / "base"
        if not self.makefile.is_file():
            raise FlowError(f"{self.makefile}: no such file")

    def make(self, target: str, label: str, timeout: float, variables=(), env=None):
        command = ["make", "-f", str(self.makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={self.work}",
                   f"NUM_CORES={CORES}", *variables, target]
        log = self.folder / f"{label}.log"
        wall, cpu = run(command, self.folder, log, timeout, env)
        print(f"{label}: {wall:.0f} s wall, {cpu:.0f} s CPU, log {log.name}", flush=True)
        return log

    def timing(self, corner: str) -> str:
        env = dict(os.environ, TIMING_CORNER=corner)
        log = self.make("run", f"timing_{corner}", TIMING_TIMEOUT,
                        [f"RUN_SCRIPT={TIMING}", f"RUN_LOG_NAME_STEM=timing_{corner}"], env)
        return read(log)


def main():
    folder = environment("SIGNOFF_DIR")
    flow_home = environment("FLOW_HOME")
    pdk = environment("PDK_ROOT")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed or not on PATH")
    models = pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    cells = [models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for path in [CONFIG, TIMING, *cells]:
        read(path)

    # every run builds afresh and reuses nothing from an earlier one
    flow = Flow(folder, flow_home)
    shutil.rmtree(flow.work, ignore_errors=True)

    # synthesis to the final stage
    flow.make("finish", "flow", FLOW_TIMEOUT)
    gds = flow.results / "6_final.gds"
    netlist = flow.results / "6_final.v"
    read(gds)
    print(f"final layout: {gds}", flush=True)

    # the platform's deck asks KLayout for four threads; a run-time copy asks for one
    deck = flow_home / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc"
    single = folder / f"{PLATFORM}_one_thread.lydrc"
    single.write_text(one_thread_deck(read(deck)))
    flow.make("drc", "drc", DRC_TIMEOUT, [f"KLAYOUT_DRC_FILE={single}"])

    routed = router_violations(read(flow.logs / "5_2_route.log"))
    drawn = drc_violations(read(flow.reports / "6_drc.lyrdb"))
    setup = worst_slack(flow.timing("slow"), "max")
    hold = worst_slack(flow.timing("fast"), "min")

    # the routed netlist, without power pins, runs on the kit's functional models
    gate = folder / "gate"
    gate.mkdir(exist_ok=True)
    try:
        failures = bench_failures([netlist, *cells], gate, DEFINES)
    except SequencerError as error:
        raise FlowError(f"gate-level testbench: {error}") from None

    print(f"router {routed}, KLayout DRC {drawn}", flush=True)
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {routed + drawn}")
    print(f"gate_failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        sys.exit(1)
