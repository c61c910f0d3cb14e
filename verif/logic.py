import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ["rtl/column_ctrl.sv", "verif/column_model.sv"]

FINISH = re.compile(r"\$finish called at ")
FAILURE = re.compile(r"FAIL at ")
DEPARTURE = re.compile(r"PLAN at ")
UNKNOWN = re.compile(r"UNKNOWN at [^:]*: (\d+) output bits ")


class BenchError(Exception):
    pass


@dataclass
class Bench:
    top: str
    sources: list
    figure: str
    marked: re.Pattern   # a line for each counted item, with its count in group 1 if it has one
    also: tuple = ()     # more (figure, marked) pairs printed by the same bench


BENCHES = [
    Bench("logic_tb", DESIGN + ["benches/fixtures/row_decoder.sv", "verif/logic_tb.sv"], "failures", FAILURE,
          (("plan_departures", DEPARTURE),)),
    Bench("reset_tb", DESIGN + ["verif/reset_tb.sv"], "reset_unknowns", UNKNOWN),
]


def read_figure(text, bench):
    """The bench's figure from its log, which must end with $finish after the figure."""
    lines = text.splitlines()
    pattern = re.compile(rf"{re.escape(bench.figure)}\s*=(.*)")
    found = [(index, match.group(1).strip()) for index, line in enumerate(lines)
             if (match := pattern.fullmatch(line.strip()))]
    if not found:
        raise BenchError(f"{bench.top} prints no '{bench.figure} = N' line")
    if len(found) > 1:
        raise BenchError(f"{bench.top} prints {bench.figure} {len(found)} times")
    index, value = found[0]
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"{bench.top} prints a garbled {bench.figure}: '{value}'")
    if not any(FINISH.search(line) for line in lines[index + 1:]):
        raise BenchError(f"{bench.top} stops before its $finish")

    # The count must agree with the lines that name each item.
    tally = 0
    for line in lines:
        match = bench.marked.match(line)
        if match:
            tally += int(match.group(1)) if match.groups() else 1
    if tally != int(value):
        raise BenchError(f"{bench.top} prints {bench.figure} {value} but its log names {tally}")
    return int(value), [line for line in lines if bench.marked.match(line)]


def run_bench(bench, folder):
    """Compiles and simulates one bench in folder, and returns its figures and the lines it counted."""
    program = folder / f"{bench.top}.vvp"
    log = folder / f"{bench.top}.log"
    try:
        built = subprocess.run(["iverilog", "-g2012", "-s", bench.top, "-o", str(program), *bench.sources],
                               cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not installed")
    (folder / f"{bench.top}.compile.log").write_text(built.stdout + built.stderr)
    if built.returncode != 0:
        first = next((line for line in built.stderr.splitlines() if line.strip()), "no message")
        raise BenchError(f"{bench.top} does not compile: {first}")

    try:
        simulated = subprocess.run(["vvp", "-n", str(program)], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("vvp is not installed")
    log.write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"{bench.top} simulation exits with code {simulated.returncode}, see {log}")
    value, counted = read_figure(simulated.stdout, bench)
    figures = {bench.figure: value}
    for figure, marked in bench.also:
        figures[figure], more = read_figure(simulated.stdout, Bench(bench.top, bench.sources, figure, marked))
        counted += more
    return figures, counted


def main(argv=None):
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic-work").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = {}
    try:
        for bench in BENCHES:
            found, counted = run_bench(bench, folder)
            for line in counted:
                print(line)
            figures.update(found)
    except BenchError as error:
        print(f"error: logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
