import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "logic_tests"
RTL = ROOT / "rtl" / "dialtune_cal.sv"
BENCHES = {
    "bench": ROOT / "tests" / "logic" / "dialtune_cal_tb.sv",
    "reset": ROOT / "tests" / "logic" / "dialtune_cal_reset_tb.sv",
}
RESET_SEEDS = range(1, 17)


def stop(message):
    print(f"logic {sys.argv[1]}: {message}", file=sys.stderr)
    sys.exit(1)


def compile_bench(name):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            stop(f"{tool} not found")
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / f"{name}.vvp"
    image.unlink(missing_ok=True)
    # The bench comes first so that its timescale covers the RTL, which has none of its own.
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image),
                             str(BENCHES[name]), str(RTL)], capture_output=True, text=True)
    if result.returncode != 0:
        stop("compile failed\n" + result.stdout + result.stderr)
    return image


def simulate(image, *arguments):
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        stop("simulation failed\n" + result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        found = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if found:
            figures[found.group(1)] = int(found.group(2))
        elif line.startswith(("FAIL", "unknown")) or line.startswith("    "):
            print(line, file=sys.stderr)
    return figures


def figure(figures, name):
    if name not in figures:
        stop(f"the simulation printed no {name}")
    return figures[name]


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        print("usage: run.py bench|reset", file=sys.stderr)
        sys.exit(2)
    image = compile_bench(sys.argv[1])

    if sys.argv[1] == "bench":
        figures = simulate(image)
        cases = figure(figures, "cases")
        failures = figure(figures, "failures")
        if cases == 0:
            stop("the bench ran no case")
        print(f"cases = {cases}")
        print(f"failures = {failures}")
        return

    # One run for each seed, so that every run starts from an unknown power-up state
    releases = 0
    unknown = 0
    for seed in RESET_SEEDS:
        figures = simulate(image, f"+seed={seed}")
        releases += figure(figures, "releases")
        unknown += figure(figures, "unknown_outputs")
    if releases == 0:
        stop("the test released no reset")
    print(f"releases = {releases}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
