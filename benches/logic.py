#!/usr/bin/env python3
"""logic: the sequencer's randomised testbench against its model, and its reset test, in Icarus."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
# signoff gives each run a folder of its own
if "SIGNOFF_DIR" in os.environ:
    BUILD = Path(os.environ["SIGNOFF_DIR"]) / "logic"
else:
    BUILD = ROOT / "build/logic"

SEEDS = 8
CYCLES = 20_000

BENCH = ["tests/rtl/lithe_seq_model.sv", "tests/rtl/lithe_seq_bench.sv", "rtl/lithe_seq.sv"]
RESET = ["tests/rtl/lithe_seq_reset.sv", "rtl/lithe_seq.sv"]

BENCH_SUMMARY = re.compile(r"(?m)^bench: (\d+) failed of (\d+) checks$")
RESET_SUMMARY = re.compile(r"(?m)^reset: (\d+) unknown lines in (\d+) samples of 28$")
LINES_PER_SAMPLE = 28


class LogicError(Exception):
    pass


def counts(log, pattern, status, name, most_per_check=1):
    """The (bad, made) counts of a run's one summary line. The bench exits with 1 when it
    counted a failure and 0 when it did not, so any other status, or a status that disagrees
    with the counts, means the run did not finish."""
    found = pattern.findall(log)
    if len(found) != 1:
        raise LogicError(f"{name}: {len(found)} summary lines in its log, not one")
    bad, made = (int(value) for value in found[0])
    if made == 0:
        raise LogicError(f"{name}: nothing was checked")
    if bad > made * most_per_check:
        raise LogicError(f"{name}: {bad} failures from {made} checks cannot be")
    if status != (1 if bad else 0):
        raise LogicError(f"{name}: exit status {status} with {bad} failures counted")
    return bad, made


def read_counts(path, pattern, status, name, most_per_check=1):
    try:
        log = Path(path).read_text(errors="replace")
    except OSError as error:
        raise LogicError(f"{name}: no log ({error})")
    return counts(log, pattern, status, name, most_per_check)


def run(name, sources, arguments=()):
    """Compile the sources and run them; returns the log's path and vvp's exit status."""
    BUILD.mkdir(parents=True, exist_ok=True)
    binary = BUILD / f"{name}.vvp"
    log = BUILD / f"{name}.log"

    # an old binary or log must never stand in for this run
    binary.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary), *sources],
                                  cwd=ROOT, capture_output=True, text=True)
        if compiled.returncode != 0 or not binary.exists():
            raise LogicError(f"{name}: iverilog failed\n{compiled.stdout}{compiled.stderr}")
        with open(log, "w") as output:
            ran = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=ROOT,
                                 stdout=output, stderr=subprocess.STDOUT)
    except OSError as error:
        raise LogicError(f"{name}: cannot run ({error})")
    return log, ran.returncode


def echo(path):
    """Print a run's log without vvp's report of the bench's own $fatal, which only sets the
    exit status; signoff takes a FATAL line in a command's output for a crash."""
    report = False
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.startswith("FATAL: "):
            report = True
        elif not (report and line.lstrip().startswith("Time: ")):
            print(line)
            report = False


def main():
    log, status = run("bench", BENCH, [f"+seeds={SEEDS}", f"+cycles={CYCLES}"])
    echo(log)
    failures, checks = read_counts(log, BENCH_SUMMARY, status, "bench")

    log, status = run("reset", RESET)
    echo(log)
    unknowns, samples = read_counts(log, RESET_SUMMARY, status, "reset", LINES_PER_SAMPLE)

    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_samples = {samples}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        sys.exit(f"error: {error}")
