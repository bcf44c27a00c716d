#!/usr/bin/env python3
"""Trim search on the decision core: threshold against the trim code.

Until the behavioural model exists, the code is chosen by a bisection on the
transistor decision core itself.
"""

import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from siltrimsar import measure, trim  # noqa: E402

UNTRIMMED = 16
RAMP_FS = 1.2  # ramp end, in full scales of the last stage
RAMP_NS = 1500.0
START_NS = 40.0
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def environment():
    try:
        return dict(
            header=os.environ["SIGNOFF_HEADER"],
            netlist=os.environ["SIGNOFF_NETLIST"],
            run=pathlib.Path(os.environ["SIGNOFF_DIR"]),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            vref=float(os.environ["SIGNOFF_VREF"]),
            pdk=os.environ.get("PDK_ROOT", "/opt/pdk"),
        )
    except KeyError as missing:
        sys.exit(f"trim: {missing} is not set; run this through signoff")


def spiceinit(env):
    models = f"{env['pdk']}/ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {models}/{name}" for name in OSDI]
    (env["run"] / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(env, name, body):
    deck = env["run"] / f"{name}.sp"
    deck.write_text(body)
    log = env["run"] / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=env["run"], stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    # batch mode ends every .control run with an 'empty netlist' note, so
    # look for the failures themselves
    failures = ("aborted", "timestep too small", "no such vector", "failed!", "interrupted")
    if done.returncode != 0 or any(f in text.lower() for f in failures):
        sys.exit(f"trim: ngspice failed on {deck}, see {log}")
    return text


def read_table(path, names):
    rows = []
    for line in path.read_text().splitlines()[1:]:
        values = [float(v) for v in line.split()]
        if len(values) != 2 * len(names):
            raise ValueError(f"{path}: {len(values)} fields, expected {2 * len(names)}")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no samples")
    time = [r[0] * 1e9 for r in rows]
    return time, {n: [r[2 * i + 1] for r in rows] for i, n in enumerate(names)}


def alpha(env):
    """Array over total top-plate capacitance, from one MSB step of the DAC."""
    high = [f"dp{i}" for i in range(1, 10)] + [f"dn{i}" for i in range(1, 10)]
    controls = "\n".join(f"V{n} {n} 0 0" for n in high if n != "dp1")
    body = f"""alpha of the DAC at this corner
.include {env['header']}
.include {env['netlist']}
.include {os.path.expandvars(STDCELLS)}
.include {env['root']}/cells/sampler.spice
.include {env['root']}/cells/cdac.spice
Vdd vdd 0 {{vdd}}
Vref vref 0 {{vref}}
Vcm vcm 0 {{vdd/2}}
Vsmp smp_s 0 PWL(0 {{vdd}} 100n {{vdd}} 100.2n 0)
XBs smp smp_s vdd 0 sg13g2_buf_1
Vdp1 dp1_s 0 PWL(0 0 300n 0 300.2n {{vdd}})
XBd dp1 dp1_s vdd 0 sg13g2_buf_1
{controls}
Xs vcm vcm smp vtop top_p top_n drv_en bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bpp9 bppd
+ bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpn9 bpnd vdd 0 sampler
Xd top_p top_n bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bpp9 bppd
+ bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpn9 bpnd
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 drv_en vtop vref vdd 0 cdac
Xc top_n top_p 0 0 0 0 0 0 0 0 tcp tcn ck_int vdd 0 decision_core
.control
tran 0.2n 500n
let diff = v(top_n) - v(top_p)
meas tran before find diff at=290n
meas tran after find diff at=490n
let step = before - after
print step
.endc
.end
"""
    text = simulate(env, "alpha", body)
    step = None
    for line in text.splitlines():
        if line.strip().startswith("step ="):
            step = float(line.split("=")[1])
    print(f"trim: MSB step at the comparator {step} V")
    if step is None:
        sys.exit("trim: the alpha run printed no step")
    return step / (env["vref"] / 2)


def core_run(env, code, full_scale):
    """One slow differential ramp at the core input with G3 selected."""
    bits = [(code >> i) & 1 for i in range(5)]
    trims = "\n".join(f"Vt{i} t{i} 0 {{{'vdd' if b else '0'}}}" for i, b in enumerate(bits))
    span = RAMP_FS * full_scale
    names = ["vin", "ckc", "ck_int", "tcp", "tcn", "outp", "outn", "strobe"]
    body = f"""decision core ramp at trim code {code}
.include {env['header']}
.include {env['netlist']}
.include {os.path.expandvars(STDCELLS)}
Vdd vdd 0 {{vdd}}
Vp sp 0 PWL(0 {{0.75*vref - {span / 2}}} {START_NS}n {{0.75*vref - {span / 2}}} {START_NS + RAMP_NS}n {{0.75*vref + {span / 2}}})
Vn sn 0 PWL(0 {{0.75*vref + {span / 2}}} {START_NS}n {{0.75*vref + {span / 2}}} {START_NS + RAMP_NS}n {{0.75*vref - {span / 2}}})
Rp sp inp 1k
Rn sn inn 1k
Cp inp 0 2p
Cn inn 0 2p
Ven en_s 0 PWL(0 0 {START_NS}n 0 {START_NS + 0.2}n {{vdd}})
XBen en en_s vdd 0 sg13g2_buf_1
Vs1 sel1_s 0 {{vdd}}
XBs1 sel1 sel1_s vdd 0 sg13g2_buf_1
XBs0 sel0 0 vdd 0 sg13g2_buf_1
{trims}
Xc inp inn en t0 t1 t2 t3 t4 sel0 sel1 tcp tcn ck_int vdd 0 decision_core
XLp ltp tcp vdd 0 sg13g2_buf_1
XLn ltn tcn vdd 0 sg13g2_buf_1
XLk lck ck_int vdd 0 sg13g2_buf_1
.control
save v(inp) v(inn) v(xc.ckc) v(ck_int) v(tcp) v(tcn) v(xc.outp) v(xc.outn) v(xc.strobe)
tran 0.2n {START_NS + RAMP_NS}n
let vin = v(inp) - v(inn)
wrdata ramp_{code}.txt vin v(xc.ckc) v(ck_int) v(tcp) v(tcn) v(xc.outp) v(xc.outn) v(xc.strobe)
.endc
.end
"""
    simulate(env, f"ramp_{code}", body)
    time, wave = read_table(env["run"] / f"ramp_{code}.txt", names)
    half = env["vdd"] / 2
    ckc = measure.crossings(time, wave["ckc"], half)
    reads = measure.crossings(time, wave["ck_int"], half)
    strobes = measure.crossings(time, wave["strobe"], half)
    ups = measure.crossings(time, wave["outp"], half)
    downs = measure.crossings(time, wave["outn"], half)
    samples, timing = [], []
    for start, end in zip(ckc, ckc[1:]):
        read = [t for t in reads if start < t < end]
        if not read or start < START_NS + 1:
            continue
        vin = measure.value_at(time, wave["vin"], start)
        p = measure.value_at(time, wave["tcp"], read[0]) > half
        n = measure.value_at(time, wave["tcn"], read[0]) > half
        digit = 1 if p and not n else (-1 if n and not p else 0)
        samples.append((vin / full_scale, digit))
        strobe = [t for t in strobes if start < t < end]
        decided = [t for t in ups + downs if start < t < end]
        if strobe and decided:
            timing.append((abs(vin) / full_scale, decided[0] - start, strobe[0] - start))
    return samples, timing


def main():
    env = environment()
    env["root"] = str(pathlib.Path(__file__).resolve().parents[1])
    spiceinit(env)
    print(f"trim: corner {os.environ.get('SIGNOFF_CORNER', '?')}, vdd {env['vdd']} V")
    a = alpha(env)
    full_scale = a * env["vref"] / 512
    print(f"alpha = {a:.4f}")
    print(f"trim: last-stage full scale at the comparator {full_scale * 1e3:.4f} mV")

    results = {}

    def threshold(code):
        samples, timing = core_run(env, code, full_scale)
        value = trim.half_width(samples)
        results[code] = (value, timing)
        print(f"trim: code {code:2d} threshold {value:.4f} of FS from {len(samples)} decisions")
        return value

    print("trim: the code is chosen by bisection on the transistor core (no model yet)")
    code, _ = trim.choose_code(threshold)
    for neighbour in (code - 1, code + 1):
        if 0 <= neighbour <= 31 and neighbour not in results:
            threshold(neighbour)
    if UNTRIMMED not in results:
        threshold(UNTRIMMED)

    print(f"trim_code = {code}")
    for c in (code - 1, code, code + 1):
        if c in results:
            print(f"threshold_fs = {results[c][0]:.4f}")
    print(f"untrimmed_fs = {results[UNTRIMMED][0]:.4f}")

    # tap3 against the decision time at 1/4 of the full scale, code 16
    timing = results[UNTRIMMED][1]
    decision = trim.interpolate([(x, d) for x, d, _ in timing], 0.25)
    tap3 = sum(s for _, _, s in timing) / len(timing)
    print(f"tap3_ns = {tap3:.3f}")
    print(f"decision_quarter_ns = {decision:.3f}")
    print(f"tap3_over_decision = {tap3 / decision:.4f}")


if __name__ == "__main__":
    main()
