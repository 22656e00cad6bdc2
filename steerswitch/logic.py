# =============================================================================
# logic.py    decode testbench in Icarus, RTL and gate level
# =============================================================================
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from steerswitch import MeasurementError, decode_verilog

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "decode_tb.sv"
SUMMARY = ("checks", "failures", "unknown_outputs")
LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
GATE_DEFINES = ("-DUSE_POWER_PINS", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.1")


# -----------------------------------------------------------------------------
# Summary of one simulation
# -----------------------------------------------------------------------------
def summary(text):
    """The testbench's closing counts, each printed exactly once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in SUMMARY:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasurementError(f"{name} printed twice")
        if not value.isdigit():
            raise MeasurementError(f"{name} is not a count: {value!r}")
        found[name] = int(value)
    missing = [name for name in SUMMARY if name not in found]
    if missing:
        raise MeasurementError(f"summary lacks {', '.join(missing)}")
    if found["checks"] == 0:
        raise MeasurementError("the testbench checked nothing")
    return found


def combine(views):
    """Failures and unknown outputs summed over views that ran the same checks."""
    counts = {summary["checks"] for summary in views.values()}
    if len(counts) != 1:
        raise MeasurementError(f"views ran different numbers of checks: {sorted(counts)}")
    return {"failures": sum(summary["failures"] for summary in views.values()),
            "unknown_outputs": sum(summary["unknown_outputs"] for summary in views.values())}


# -----------------------------------------------------------------------------
# Icarus runs
# -----------------------------------------------------------------------------
def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        raise MeasurementError(f"{command[0]} exited with {result.returncode}:\n{output}")
    return output


def kit_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]
    for path in models:
        if not path.is_file():
            raise MeasurementError(f"missing {path}")
    return models


def simulate(name, sources, defines, folder):
    image = folder / f"{name}.vvp"
    run(["iverilog", "-g2012", *defines, "-s", "decode_tb", "-o", str(image), *map(str, sources)], folder)
    output = run(["vvp", "-n", str(image)], folder)
    (folder / f"{name}.log").write_text(output)
    for line in output.splitlines():
        if line.startswith("FAIL") or line.startswith("ERROR"):
            print(f"{name}: {line}")
    return summary(output)


def views(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasurementError(f"missing tool: {tool}")
    gate = folder / "decode_gate.v"
    gate.write_text(decode_verilog.convert(decode_verilog.SPICE, True, gate.name))
    return {
        "rtl": simulate("rtl", [BENCH, ROOT / "rtl" / "decode.sv"], (), folder),
        "gate": simulate("gate", [*kit_models(), gate, BENCH], GATE_DEFINES, folder),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_tb").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        results = views(folder)
        total = combine(results)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for view, counts in results.items():
        for name in SUMMARY:
            print(f"{view}_{name} = {counts[name]}")
    for name, value in total.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
