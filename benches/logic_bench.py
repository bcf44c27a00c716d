#!/usr/bin/env python3
"""Logic bench of the conversion control"""

import os
import pathlib
import re
import subprocess
import sys
import tempfile
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "siltrimsar_ctrl.sv"
TESTBENCH = ROOT / "tests" / "logic" / "siltrimsar_ctrl_tb.sv"
GENERATOR = ROOT / "tests" / "logic" / "vectors.py"
TOP = "siltrimsar_ctrl_tb"
SUMMARY = ("conversions", "checks", "reset_checks", "failures", "unknown_outputs")
# A whole run takes about a second; the limit stops a simulation that hangs.
RUN_LIMIT_S = 300
START = time.monotonic()


def say(text):
    print(f"logic_bench {time.monotonic() - START:5.1f} s: {text}", flush=True)


def vector_count(text):
    """Number of conversions that a vector file announces on its first line."""
    lines = text.splitlines()
    match = re.fullmatch(r"cases (\d+)", lines[0].strip()) if lines else None
    if not match:
        raise ValueError("the vector file does not begin with its case count")
    count = int(match.group(1))
    if count < 1 or sum(1 for line in lines if line.startswith("case ")) != count:
        raise ValueError(f"the vector file announces {count} cases and holds another number")
    return count


def read_log(text, conversions):
    """Summary figures of a testbench log, which must have run every conversion."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("summary"):
            continue
        match = re.fullmatch(r"summary (\w+) (\d+)", line.strip())
        if not match or match.group(1) not in SUMMARY:
            raise ValueError(f"unreadable summary line: {line!r}")
        name, value = match.group(1), int(match.group(2))
        if name in figures:
            raise ValueError(f"summary line for {name} given twice")
        figures[name] = value

    missing = [name for name in SUMMARY if name not in figures]
    if missing:
        raise ValueError(f"the log lacks the summary of {', '.join(missing)}")
    if figures["conversions"] != conversions:
        raise ValueError(f"the testbench ran {figures['conversions']} of {conversions} conversions")
    if figures["checks"] == 0 or figures["reset_checks"] == 0:
        raise ValueError("the testbench made no checks")

    # match each count with its listed lines
    listed = misses(text)
    for name, prefix in (("failures", "FAIL "), ("unknown_outputs", "UNKNOWN ")):
        lines = sum(1 for line in listed if line.startswith(prefix))
        if lines != figures[name]:
            raise ValueError(f"the log counts {figures[name]} {name} and lists {lines}")
    return figures


def misses(text):
    """Failed checks and unknown outputs listed in a testbench log."""
    return [line for line in text.splitlines() if line.startswith(("FAIL ", "UNKNOWN "))]


def run(command, what, log=None):
    result = subprocess.run([str(part) for part in command], cwd=ROOT, capture_output=True, text=True,
                            timeout=RUN_LIMIT_S)
    output = result.stdout + result.stderr
    if log is not None:
        log.write_text(output)
    if result.returncode != 0:
        sys.stdout.write(output[-4000:])
        raise RuntimeError(f"{what} failed with exit code {result.returncode}")
    return output


def main():
    if "SIGNOFF_DIR" in os.environ:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        folder = pathlib.Path(tempfile.mkdtemp(prefix="logic_bench."))
    folder.mkdir(parents=True, exist_ok=True)
    say(f"working in {folder}")

    # write the vectors from the model
    vectors = folder / "vectors.txt"
    run([sys.executable, GENERATOR, vectors], "the vector generator")
    conversions = vector_count(vectors.read_text())
    say(f"{conversions} conversions written to {vectors.name}")

    # compile from source
    compiled = folder / f"{TOP}.vvp"
    output = run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", compiled, RTL, TESTBENCH], "iverilog",
                 folder / "iverilog.log")
    if output.strip():
        print(output.strip())
    say("RTL and testbench compiled")

    # simulate and read the summary
    log = folder / f"{TOP}.log"
    run(["vvp", "-n", compiled, f"+vectors={vectors}"], "vvp", log)
    text = log.read_text()
    figures = read_log(text, conversions)
    say(f"{figures['conversions']} conversions, {figures['checks']} checks, "
        f"{figures['reset_checks']} reset checks, log in {log.name}")
    for line in misses(text):
        print(line)

    print(f"failures = {figures['failures']}")
    print(f"unknown_outputs = {figures['unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as problem:
        sys.exit(f"logic_bench: {problem}")
