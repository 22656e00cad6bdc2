# =============================================================================
# crossings.py    benches at the crossing corners, with a summary
# =============================================================================
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "crossings/crossings.toml"
BENCHES = ("settling", "powerup", "sparams", "junction")
OUT = Path("build/crossings")
WORKERS = 2

FIGURES = re.compile(r"^(\w+) (\w+): (.*)$")
ROW = re.compile(r"^row (\w+), (.*)$")


def crossing_corners():
    text = tomllib.loads(Path(CONFIG).read_text())
    return [corner["name"] for corner in text.get("corner", [])]


def figures_of(run_log):
    """name = value lines that the deck and its post printed."""
    values = {}
    for line in run_log.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", line)
        if match:
            values[match.group(1)] = match.group(2)
    return values


# Mismatch samples are left out, since the crossings are run once.
def run_bench(bench, corners):
    results = []
    for corner in corners:
        folder = OUT / "runs" / f"{bench}_{corner}"
        command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1",
                   "--out", str(folder)]
        started = time.monotonic()
        done = subprocess.run(command, capture_output=True, text=True)
        seconds = time.monotonic() - started
        log = OUT / f"{bench}_{corner}.log"
        log.write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
        logs = [folder / "spec" / bench / corner / name for name in ("run.log", "post.log")]
        text = "".join(path.read_text() for path in logs if path.is_file())
        figures = figures_of(text)
        (OUT / f"{bench}_{corner}.run.log").write_text(text)
        rows = [ROW.match(line).groups() for line in done.stdout.splitlines() if ROW.match(line)]
        results.append((bench, corner, done.returncode, seconds, figures, rows, " ".join(command)))
    return results


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    corners = crossing_corners()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        batches = list(pool.map(lambda bench: run_bench(bench, corners), BENCHES))

    lines, failed = ["# Crossing runs", ""], False
    for results in batches:
        for bench, corner, code, seconds, figures, rows, command in results:
            failed |= code != 0 or not figures
            lines.append(f"## {bench} at {corner}")
            lines.append(f"command: `{command}`, exit {code}, {seconds:.0f} s")
            lines += [f"- {name} = {value}" for name, value in figures.items()]
            lines += [f"- row {name}: {verdict}" for name, verdict in rows]
            lines.append("")
    (OUT / "summary.md").write_text("\n".join(lines))
    print(f"wrote {OUT / 'summary.md'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
