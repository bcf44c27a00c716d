#!/usr/bin/env python3
"""Trim bench on the decision core.

The model is fitted to this run's blocks and its procedure chooses the code.
The 00 band is then bisected at code 0 and at the chosen code and both
neighbours, each read in the G3 periods of conversion runs on DC levels of
the core's input, as a conversion decides its last stage.
"""

import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from siltrimsar import conversion, fitting, trim  # noqa: E402
from siltrimsar.command import environment, failed, spiceinit  # noqa: E402

UNTRIMMED = 0
OPTIONS = conversion.OPTIONS
MISMATCH_DEVICE = conversion.MISMATCH_DEVICE
START = time.monotonic()


def say(text):
    print(f"trim {time.monotonic() - START:6.1f} s: {text}", flush=True)


# alpha from one MSB step of the DAC


def alpha_deck(env):
    others = [f"dp{i}" for i in range(2, 10)] + [f"dn{i}" for i in range(1, 10)]
    controls = "\n".join(f"V{name} {name} 0 0" for name in others)
    return f"""alpha of the DAC at this corner
.include {env['header']}
{OPTIONS}
.include {env['netlist']}
.include {env['stdcells']}

* decision core first, so that its mismatch draw matches the core deck
Xc top_n top_p 0 0 0 0 0 0 0 0 tcp tcn ck_int vdd 0 decision_core

Vdd vdd 0 {{vdd}}
Vref vref 0 {{vref}}

* inputs at mid-supply through the specification's 200 ohm
Vin in 0 {{vdd/2}}
Rinp in vinp 200
Rinn in vinn 200

* acquisition until 20 ns, then the P-side MSB steps at 60 ns
Vsmp smp_s 0 PWL(0 {{vdd}} 20n {{vdd}} 20.2n 0)
XBs smp smp_s vdd 0 sg13g2_buf_1
Vdp1 dp1_s 0 PWL(0 0 60n 0 60.2n {{vdd}})
XBd dp1 dp1_s vdd 0 sg13g2_buf_1
{controls}

Xs vinp vinn smp vcm top_p top_n drv_en bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bpp9 bppd
+ bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpn9 bpnd vdd 0 sampler
Xd top_p top_n bpp1 bpp2 bpp3 bpp4 bpp5 bpp6 bpp7 bpp8 bpp9 bppd
+ bpn1 bpn2 bpn3 bpn4 bpn5 bpn6 bpn7 bpn8 bpn9 bpnd
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 drv_en vcm vref vdd 0 cdac

* Start Newton at the divider level. From 0 V the operating point of the
* first-cut core and DAC together failed at slow_cold, even with gmin and
* source stepping.
.nodeset v(vcm)={{0.5*vref}} v(top_p)={{0.5*vref}} v(top_n)={{0.5*vref}}

.control
print @{MISMATCH_DEVICE}[delvto]
save v(top_p) v(top_n)
tran 0.2n 110n 0 0.5n
let diff = v(top_n) - v(top_p)
meas tran before find diff at=58n
meas tran after find diff at=105n
meas tran later find diff at=110n
print before after later
.endc
.end
"""


def alpha(env):
    deck = env["run"] / "alpha.sp"
    deck.write_text(alpha_deck(env))
    log = env["run"] / "alpha.log"
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=env["run"], stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text()
    values = {}
    for name in ("before", "after", "later"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if found:
            values[name] = float(found[-1])
    delvto = re.findall(rf"@{re.escape(MISMATCH_DEVICE)}\[delvto\]\s*=\s*(\S+)", text)
    problems = [line for line in text.splitlines() if failed(line) and "empty netlist" not in line]
    if done.returncode != 0 or problems or len(values) != 3 or not delvto:
        sys.exit(f"trim: the alpha run failed ({'; '.join(problems[:3]) or 'no result'}), see {log}")
    step = values["before"] - values["after"]
    drift = abs(values["later"] - values["after"])
    if drift > 1e-3 * abs(step):
        sys.exit(f"trim: the DAC step has not settled by 105 ns ({drift * 1e3:.3f} mV drift), see {log}")
    return step / (env["vref"] / 2), float(delvto[0])


# the core in a conversion's periods


def band(core, code, centre, half_width, full_scale):
    """Both edges of the 00 band at a code, in FS, read in the G3 periods of conversion runs."""
    def run(level_of, take):
        def taken(period, level, read):
            if period in trim.G3_PERIODS:
                shown = "unresolved" if read.decided is None else f"{read.decided:.3f} ns"
                say(f"code {code:2d} period {period:2d} level {level / full_scale:+8.4f} FS: digit {read.digit:+d}, "
                    f"decided {shown}, strobe {read.strobe:.3f} ns")
                take(period, level / full_scale, read.digit)
        core.convert(code, lambda period: level_of(period) * full_scale, taken)

    found = trim.search(run, centre, half_width)
    say(f"code {code:2d}: band {found.lower_edge:+.4f} to {found.upper_edge:+.4f} FS, "
        f"half-width {found.half_width:.4f}, bracketed within {found.bracket:.4f} FS from {found.reads} reads")
    return found


def quarter_times(core, code, centre, full_scale):
    """Strobe delay, which is tap3 through the G3 select, and the mean decision time at 1/4 of FS.

    Both from the G3 periods of one conversion run whose levels alternate
    between the band's centre plus and minus 1/4 of FS.
    """
    def level_of(period):
        return (centre + (1 if period % 2 else -1) * trim.TARGET) * full_scale

    reads = [read for period, _, read in core.convert(code, level_of) if period in trim.G3_PERIODS]
    decided = [read.decided for read in reads if read.decided is not None]
    if len(decided) != len(reads):
        raise RuntimeError(f"the comparator left a G3 period at 1/4 of FS unresolved at code {code}")
    return sum(read.strobe for read in reads) / len(reads), sum(decided) / len(decided)


def main():
    env = environment("trim")
    spiceinit(env)
    say(f"corner {env['corner']}, seed {env['seed'] or 'none'}, vdd {env['vdd']} V, vref {env['vref']} V")

    fitted = fitting.model_fit(env["run"], say)
    code = fitted["code"]
    modelled = fitted["thresholds"]
    say(f"the model's procedure chose code {code}, threshold {modelled[code]:.4f} FS")

    attenuation, delvto_alpha = alpha(env)
    full_scale = attenuation * env["vref"] / 512
    say(f"alpha {attenuation:.4f}, last-stage full scale at the comparator {full_scale * 1e3:.4f} mV")

    core = conversion.Core(env, say)
    print(f"core_delvto_mv = {delvto_alpha * 1e3:.4f}")
    print(f"core_delvto_mv = {core.delvto * 1e3:.4f}")
    if core.delvto != delvto_alpha:
        sys.exit(f"trim: the alpha and core decks drew different chips ({delvto_alpha} V against {core.delvto} V)")

    # the untrimmed band about the model's offset, then the procedure's code
    # and its neighbours about the untrimmed band's centre
    untrimmed = band(core, UNTRIMMED, -fitted["offset_v"] / full_scale, modelled[UNTRIMMED], full_scale)
    bands = {}
    for other in (code, code - 1, code + 1):
        if 0 <= other <= 31:
            bands[other] = band(core, other, untrimmed.centre, modelled[other], full_scale)
    strobe, decision = quarter_times(core, code, bands[code].centre, full_scale)

    shown = sorted(bands)
    resolution = max(found.bracket for found in list(bands.values()) + [untrimmed])
    error = 100 * (modelled[code] - bands[code].half_width) / bands[code].half_width
    print(f"alpha = {attenuation:.4f}")
    print(f"trim_code = {code}")
    print(f"model_threshold_fs = {modelled[code]:.4f}")
    print(f"core_threshold_fs = {bands[code].half_width:.4f}")
    print(f"model_error_pct = {abs(error):.2f}")
    print(f"signed_model_error_pct = {error:.2f}")
    for other in shown:
        print(f"threshold_fs = {bands[other].half_width:.4f}")
    print(f"threshold_resolution_fs = {resolution:.4f}")
    print(f"untrimmed_fs = {untrimmed.half_width:.4f}")
    print(f"offset_fs = {untrimmed.centre:.4f}")
    print(f"strobe_ns = {strobe:.3f}")
    print(f"decision_quarter_ns = {decision:.3f}")
    print(f"tap3_over_decision = {strobe / decision:.4f}")
    say(f"done after {core.runs} conversion runs, {core.restarts} restarts, every level settled for "
        f"{core.settled:.2f} ns or more")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, trim.SearchError, ValueError) as problem:
        sys.exit(f"trim: {problem}")
