"""Command benches under signoff"""

import importlib.util
import os
import pathlib
import sys

STDCELLS = "{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# gmin or source stepping that fails on the way to an operating point is
# only a warning; the lines below mean the run itself failed
FAILURES = ("too small", "error", "op failed", "failed!", "could not", "aborted", "singular", "no such vector")


def environment(bench, temperature=False):
    """The run's folder, files and corner, which signoff sets for a command bench."""
    try:
        env = dict(
            header=os.environ["SIGNOFF_HEADER"],
            netlist=os.environ["SIGNOFF_NETLIST"],
            run=pathlib.Path(os.environ["SIGNOFF_DIR"]),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            vref=float(os.environ["SIGNOFF_VREF"]),
            corner=os.environ.get("SIGNOFF_CORNER", ""),
            seed=os.environ.get("SIGNOFF_SEED", ""),
            pdk=os.environ.get("PDK_ROOT", "/opt/pdk"),
        )
        if temperature:
            env["temp"] = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        sys.exit(f"{bench}: {missing} is not set; run this bench through signoff")
    env["stdcells"] = STDCELLS.format(pdk=env["pdk"])
    return env


def spiceinit(env):
    """Write the run folder's ngspice start-up file: one thread and the kit's compiled models."""
    models = f"{env['pdk']}/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {models}/{name}" for name in OSDI]
    (env["run"] / ".spiceinit").write_text("\n".join(lines) + "\n")


def failed(text, failures=FAILURES):
    lowered = text.lower()
    return any(word in lowered for word in failures)


def load_bench(path, say):
    """Another command bench's module, loaded from its file, printing through say."""
    spec = importlib.util.spec_from_file_location(pathlib.Path(path).stem + "_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.say = say
    return module
