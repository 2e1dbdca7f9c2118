#!/usr/bin/env python3
import argparse
import os
import pathlib
import signal
import sys
import time

from records import read_lines

# a process's cpu time is read from /proc while it runs, and the last reading before it ends is kept. A
# process is put to the run folder it works in: its SIGNOFF_DIR, else its working directory, else the folder
# of the log its output goes to, else its nearest parent's folder (a fault's build and command run in a copy
# of the project, with their output logged under build/signoff)
TICKS = os.sysconf("SC_CLK_TCK")
COLUMNS = ["run", "pid", "cpu_s"]


class CpuError(Exception):
    pass


def inside(path, root):
    return path == root or path.startswith(root + os.sep)


def process_reading(pid, root, proc="/proc"):
    """The parent, own folder under root (or None) and cpu seconds of one process, or None where it has gone."""
    base = pathlib.Path(proc) / str(pid)
    try:
        stat = (base / "stat").read_text()
        environment = (base / "environ").read_bytes().split(b"\0")
        cwd = os.readlink(base / "cwd")
        try:
            output = os.readlink(base / "fd" / "1")
        except OSError:
            output = ""
    except (FileNotFoundError, ProcessLookupError, PermissionError):
        return None
    # the command name in brackets may hold spaces, so the fields are counted from its closing bracket
    fields = stat[stat.rindex(")") + 2:].split()
    parent, user, system, start = int(fields[1]), int(fields[11]), int(fields[12]), int(fields[19])
    candidates = []
    for entry in environment:
        if entry.startswith(b"SIGNOFF_DIR="):
            candidates.append(os.path.join(cwd, entry.split(b"=", 1)[1].decode(errors="replace")))
    candidates.append(cwd)
    if output.startswith("/"):
        candidates.append(os.path.dirname(output))
    folder = next((os.path.realpath(path) for path in candidates if inside(os.path.realpath(path), root)), None)
    return parent, folder, (pid, start), (user + system) / TICKS


def snapshot(root, proc="/proc"):
    """Folder and cpu seconds of every process that works under root, or descends from one that does."""
    readings = {}
    for name in os.listdir(proc):
        if name.isdigit():
            reading = process_reading(int(name), root, proc)
            if reading is not None:
                readings[int(name)] = reading
    found = {}
    for pid, (parent, folder, key, seconds) in readings.items():
        seen = set()
        while folder is None and parent in readings and parent not in seen:
            seen.add(parent)
            parent, folder = readings[parent][0], readings[parent][1]
        if folder is not None:
            found[key] = (os.path.relpath(folder, root), seconds)
    return found


def watch(root, out, period, proc="/proc"):
    """Samples every process under root until told to stop, then writes one line a process."""
    root = os.path.realpath(root)
    seen = {}
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(True))
    signal.signal(signal.SIGINT, lambda *_: stopping.append(True))
    while True:
        for key, (folder, seconds) in snapshot(root, proc).items():
            seen[key] = (folder, max(seconds, seen.get(key, ("", 0.0))[1]))
        if stopping:
            break
        time.sleep(period)
    with open(out, "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for (pid, _), (folder, seconds) in sorted(seen.items(), key=lambda item: item[1]):
            handle.write(f"{folder} {pid} {seconds:.2f}\n")


def read_samples(path):
    try:
        path, lines = read_lines(str(path))
    except ValueError as error:
        raise CpuError(str(error)) from None
    if lines[0].split() != COLUMNS:
        raise CpuError(f"{path}: the header must be '{' '.join(COLUMNS)}'")
    samples = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(COLUMNS):
            raise CpuError(f"{path}: line {number} has {len(words)} fields, not {len(COLUMNS)}")
        try:
            seconds = float(words[2])
        except ValueError:
            raise CpuError(f"{path}: line {number} holds a time that is not a number") from None
        if seconds < 0:
            raise CpuError(f"{path}: line {number} holds a negative time")
        samples.append((words[0], seconds))
    return samples


def bench_of(folder):
    """Configuration and bench of a run folder, build/signoff/CONFIG/spec/BENCH/...; other work of a
    configuration (extraction, lvs, drc, faults) goes under its check's folder name."""
    parts = pathlib.PurePath(folder).parts
    if not parts or parts[0] in (".", ".."):
        raise CpuError(f"run folder '{folder}' is not under the sign-off folder")
    config = parts[0]
    if len(parts) >= 3 and parts[1] == "spec":
        return config, parts[2]
    return config, parts[1] if len(parts) > 1 else "(configuration)"


def table(samples):
    """cpu seconds and processes by configuration and bench, largest first within each configuration."""
    if not samples:
        raise CpuError("no process was sampled")
    totals = {}
    for folder, seconds in samples:
        key = bench_of(folder)
        cpu, count = totals.get(key, (0.0, 0))
        totals[key] = (cpu + seconds, count + 1)
    by_config = {}
    for (config, bench), (cpu, count) in totals.items():
        by_config.setdefault(config, []).append((bench, cpu, count))
    rows = []
    for config in sorted(by_config, key=lambda name: -sum(cpu for _, cpu, _ in by_config[name])):
        for bench, cpu, count in sorted(by_config[config], key=lambda row: -row[1]):
            rows.append((config, bench, cpu, count))
    return rows


def report(path):
    rows = table(read_samples(path))
    lines = [f"{'configuration':<14} {'bench':<20} {'processes':>9} {'cpu s':>9}"]
    for config, bench, cpu, count in rows:
        lines.append(f"{config:<14} {bench:<20} {count:>9} {cpu:>9.0f}")
    total = sum(row[2] for row in rows)
    lines.append(f"{'all':<14} {'':<20} {sum(row[3] for row in rows):>9} {total:>9.0f}")
    return "\n".join(lines), total


def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    sampler = commands.add_parser("watch", help="sample until SIGTERM")
    sampler.add_argument("--root", required=True, help="the sign-off folder, build/signoff")
    sampler.add_argument("--out", required=True)
    sampler.add_argument("--period", type=float, default=0.2, help="seconds between samples")
    printer = commands.add_parser("report", help="cpu time by configuration and bench")
    printer.add_argument("samples")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "watch":
            if not os.path.isdir(arguments.root):
                raise CpuError(f"{arguments.root} is not a folder")
            watch(arguments.root, arguments.out, arguments.period)
        else:
            text, total = report(arguments.samples)
            print(text)
    except CpuError as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
