import re
import shutil
import subprocess
import sys
from collections.abc import Sequence
from pathlib import Path

from rx315.waves import WaveError, run_dir

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "rx_seq.sv"
BENCHES = ROOT / "benches" / "sequencer"
BENCH = BENCHES / "rx_seq_tb.sv"
RESET_BENCH = BENCHES / "rx_seq_reset_tb.sv"

IVERILOG = "iverilog"
VVP = "vvp"
TIMEOUT = 120


class SequencerError(RuntimeError):
    pass


def figure(log: str, name: str) -> int:
    """The count on the log's one line 'name = N'."""
    lines = [line.strip() for line in log.splitlines()
             if line.split() and line.split()[0].split("=")[0] == name]
    if not lines:
        raise SequencerError(f"the log has no line '{name} = N'")
    if len(lines) > 1:
        raise SequencerError(f"the log has {len(lines)} lines '{name} = N', one expected")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not match:
        raise SequencerError(f"garbled line in the log: '{lines[0]}'")
    return int(match.group(1))


def run(command: Sequence[str], folder: Path, log: Path, timeout: float = TIMEOUT) -> str:
    tool = command[0]
    if shutil.which(tool) is None:
        raise SequencerError(f"{tool} is not installed or not on PATH")
    try:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        output = error.output or ""
        log.write_text(output.decode(errors="replace") if isinstance(output, bytes) else output)
        raise SequencerError(f"{tool} ran past its {timeout} s limit, see {log}") from None
    except OSError as error:
        raise SequencerError(f"{tool} did not start: {error}") from None
    log.write_text(done.stdout)
    if done.returncode != 0:
        tail = "\n".join(done.stdout.splitlines()[-5:])
        raise SequencerError(f"{tool} exited with status {done.returncode}, see {log}\n{tail}")
    return done.stdout


def simulate(bench: Path, design: Sequence[Path], folder: Path, defines: Sequence[str] = ()) -> str:
    """Compile bench with the design files in folder, run it there and return its log."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SequencerError(f"{folder} is not a folder")
    sources = [Path(bench), *(Path(path) for path in design)]
    for path in sources:
        if not path.is_file():
            raise SequencerError(f"{path}: no such file")

    top = Path(bench).stem
    compiled = folder / f"{top}.vvp"
    compiled.unlink(missing_ok=True)
    command = [IVERILOG, "-g2012", "-s", top, "-o", str(compiled.resolve())]
    command += [f"-D{define}" for define in defines]
    command += [str(path.resolve()) for path in sources]
    run(command, folder, folder / f"{top}.compile.log")
    return run([VVP, "-n", str(compiled.resolve())], folder, folder / f"{top}.log")


def bench_failures(design: list[Path], folder: Path, defines: Sequence[str] = ()) -> int:
    """Failed checks of the self-checking testbench on the design files."""
    log = simulate(BENCH, design, folder, defines)
    if figure(log, "checks") == 0:
        raise SequencerError("the testbench made no checks")
    return figure(log, "failures")


def unknown_outputs(design: list[Path], folder: Path, defines: Sequence[str] = ()) -> int:
    """Output bits left unknown while reset is held from power-up."""
    log = simulate(RESET_BENCH, design, folder, defines)
    if figure(log, "samples") == 0:
        raise SequencerError("the reset test took no samples")
    return figure(log, "unknown_outputs")


def signoff_dir() -> Path:
    try:
        return run_dir()
    except WaveError as error:
        raise SequencerError(str(error)) from None


def main():
    folder = signoff_dir()
    failures = bench_failures([RTL], folder)
    unknown = unknown_outputs([RTL], folder)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except SequencerError as error:
        print(f"sequencer: {error}", file=sys.stderr)
        sys.exit(1)
