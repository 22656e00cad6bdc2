#!/usr/bin/env python3
# =============================================================================
# schematic.py    every row bench on the schematic core, all corners
# =============================================================================
import argparse
import csv
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("signoff/steerswitch.toml")
OUT = Path("build/schematic")
TYPICAL = "tt"

# Simulations at once by default, each on one thread
WORKERS = 2

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def _load(path, seen):
    if path in seen:
        return {}
    seen.add(path)
    text = tomllib.loads(path.read_text())
    included = text.get("include", [])
    merged = {"corner": [], "spec": [], "bench": []}
    for name in [included] if isinstance(included, str) else included:
        for key, items in _load(ROOT / name, seen).items():
            merged[key] += items
    for key in merged:
        merged[key] += text.get(key, [])
    return merged


def plan(config):
    """Corners, the benches with corners that carry a row, and the rows whose bench is not built."""
    merged = _load(ROOT / config, set())
    built = [bench["name"] for bench in merged["bench"]]
    carried = {row["figure"].split(".", 1)[0] for row in merged["spec"]}
    # The logic benches have no corner and no core, so they have no schematic column.
    benches = [bench["name"] for bench in merged["bench"]
               if bench["name"] in carried and "no_corners" not in bench]
    unbuilt = sorted(row["name"] for row in merged["spec"] if row["figure"].split(".", 1)[0] not in built)
    return [corner["name"] for corner in merged["corner"]], benches, unbuilt


def figures_of(folder):
    """name = value lines of the deck and its post, in the order printed, and the lines that hold no number."""
    values, garbled = {}, []
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    garbled.append(f"{path}: {line.strip()}")
    return values, garbled


# Mismatch samples are run at tt alone, where the rows that have them are judged.
def simulate(config, bench, corner, out):
    folder = out / "runs" / bench / corner
    command = ["signoff", "sim", str(config), bench, "--schematic", "--corner", corner, "-j", "1",
               "--out", str(folder)]
    if corner != TYPICAL:
        command += ["--samples", "0"]
    started = time.monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.monotonic() - started
    (out / "logs").mkdir(parents=True, exist_ok=True)
    (out / "logs" / f"{bench}.{corner}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)

    results = []
    runs = sorted(path for path in (ROOT / folder / "spec" / bench).glob(f"{corner}*") if path.is_dir()) \
        if (ROOT / folder / "spec" / bench).is_dir() else []
    garbled = []
    for run in runs:
        figures, bad = figures_of(run)
        results.append((run.name.replace("_sample_", " sample "), figures))
        garbled += bad
    return bench, corner, done.returncode, seconds, results, garbled


def main(argv=None):
    parser = argparse.ArgumentParser(description="Row benches on the schematic core at every corner.")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--bench", action="append", help="only these benches (repeat or use commas)")
    parser.add_argument("--corner", help="only these corners, with commas between them")
    parser.add_argument("--workers", type=int, default=WORKERS, help=f"simulations at once (default {WORKERS})")
    arguments = parser.parse_args(argv)

    corners, benches, unbuilt = plan(arguments.config)
    if arguments.bench:
        wanted = [name for item in arguments.bench for name in item.split(",")]
        unknown = [name for name in wanted if name not in benches]
        if unknown:
            print(f"error: {', '.join(unknown)} carries no row or is not a bench", file=sys.stderr)
            return 2
        benches = wanted
    if arguments.corner:
        wanted = arguments.corner.split(",")
        unknown = [name for name in wanted if name not in corners]
        if unknown:
            print(f"error: unknown corner {', '.join(unknown)}", file=sys.stderr)
            return 2
        corners = wanted
    if unbuilt:
        print(f"not run, no bench yet: {', '.join(unbuilt)}")

    out = ROOT / arguments.out
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner) for bench in benches for corner in corners]
    with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        finished = list(pool.map(lambda job: simulate(arguments.config, *job, arguments.out), jobs))

    failed = False
    with (out / "values.csv").open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["bench", "corner", "figure", "value"])
        for bench, corner, code, seconds, results, garbled in finished:
            count = sum(len(figures) for _, figures in results)
            bad = code != 0 or not results or any(not figures for _, figures in results) or bool(garbled)
            failed |= bad
            print(f"{'FAIL' if bad else 'ok  '}  {bench} at {corner}: exit {code}, {len(results)} runs, "
                  f"{count} figures, {seconds:.0f} s")
            for line in garbled:
                print(f"      not a number: {line}")
            for where, figures in results:
                for name, value in figures.items():
                    writer.writerow([bench, where, name, f"{value:.6g}"])
    print(f"wrote {arguments.out / 'values.csv'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
