#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# bench file, top module and the figure it prints
BENCHES = [
    ("benches/vco_ctrl_tb.sv", "vco_ctrl_tb", "failures"),
    ("benches/vco_ctrl_reset_tb.sv", "vco_ctrl_reset_tb", "reset_unknown"),
]


def read_figure(text, name):
    values = []
    for line in text.splitlines():
        if not re.match(rf"\s*{re.escape(name)}\b", line):
            continue
        match = re.fullmatch(rf"\s*{re.escape(name)} = (\d+)\s*", line)
        if not match:
            raise ValueError(f"garbled line '{line.strip()}'")
        values.append(int(match.group(1)))
    if not values:
        raise ValueError(f"no '{name} = N' line")
    if len(values) > 1:
        raise ValueError(f"{len(values)} '{name}' lines")
    return values[0]


def run_bench(bench, top, rtl, folder):
    image = os.path.join(folder, top + ".vvp")
    log = os.path.join(folder, top + ".log")

    # the RTL has no timescale of its own and takes the bench's
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", image, bench, rtl],
                              cwd=ROOT, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed on {bench}:\n{compiled.stderr.strip()}")

    # -N turns a $stop into a failing exit
    simulated = subprocess.run(["vvp", "-N", image], cwd=folder, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(compiled.stderr + simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise RuntimeError(f"vvp failed on {top} (exit {simulated.returncode}), see {log}")
    return simulated.stdout


def simulate(rtl, folder):
    figures = {}
    for bench, top, name in BENCHES:
        output = run_bench(bench, top, rtl, folder)
        try:
            if read_figure(output, "checks") == 0:
                raise ValueError("the bench made no checks")
            figures[name] = read_figure(output, name)
        except ValueError as error:
            raise ValueError(f"{top}: {error}") from None
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl", "vco_ctrl.sv"))
    arguments = parser.parse_args(argv)

    rtl = os.path.abspath(arguments.rtl)
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    try:
        if missing:
            raise RuntimeError(f"{' and '.join(missing)} not found")
        if not os.path.isfile(rtl):
            raise RuntimeError(f"{rtl}: no such file")
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            figures = simulate(rtl, os.path.abspath(folder))
        else:
            with tempfile.TemporaryDirectory() as scratch:
                figures = simulate(rtl, scratch)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"rtl: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
