#!/usr/bin/env python3
"""Count logic testbench and reset test."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "honquad_count.sv"
TESTS = (
    ("testbench", ROOT / "tb" / "honquad_count_tb.sv", ("failures",)),
    ("reset test", ROOT / "tb" / "honquad_count_reset_tb.sv", ("unknown_outputs", "unknown_registers")),
)


class BenchError(Exception):
    """A compile, a run or a figure that failed."""


def run(command, where):
    print("running", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, cwd=where, capture_output=True, text=True)
    if result.returncode != 0:
        sys.stdout.write(result.stdout)
        sys.stdout.write(result.stderr)
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout + result.stderr


def figure(output, name):
    """The one value printed as 'name = N'."""
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{len(values)} lines '{name} = N' in the output, not 1")
    return int(values[0])


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")

    figures = {}
    for title, source, names in TESTS:
        print(f"{title}: {source.relative_to(ROOT)}", flush=True)
        image = work / (source.stem + ".vvp")
        run(["iverilog", "-g2012", "-Wall", "-o", image, RTL, source], work)
        output = run(["vvp", "-n", image], work)

        # Echo the run, then give its figures once
        for line in output.splitlines():
            if not any(re.match(rf"^{name} = ", line) for name in names):
                print(f"  {line}")
        for name in names:
            figures[name] = figure(output, name)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
