"""Deck of the codes bench."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from siltrimsar import codes_plan  # noqa: E402

EDGE_NS = 5.0
BITS = [f"DOUT{i}" for i in reversed(range(10))]
TRIM_BITS = 5
SAVED = ["v(clk)", "v(drdy)", "v(tflag)", "v(xdut.xcore.ckc)", "v(trim_on)"] + [f"v({b.lower()})" for b in BITS]
# truncation control of the transient, which ngspice lowers to 1 for XSPICE devices
XTRTOL = 7
XTRTOL_REASON = "xtrtol 7 takes about four fifths of the iterations of xtrtol 3, with the same words"
ROUTED_GROUPS = ["smp", "en", "sel", "dacp", "dacn", "dout", "drdy", "tflag"]


def pwl(plan, sign):
    # hold each input through its acquisition, moving just after CLK rises
    points = []
    previous = 0.0
    for n, (_, x) in enumerate(plan):
        start = n * codes_plan.PERIOD_NS
        if n:
            points.append((start + 2.0, previous))
        points.append((start + 2.0 + EDGE_NS, x))
        previous = x
    text = []
    for t, x in points:
        text.append(f"+ {t:.1f}n {{vdd/2 + {sign * x / 1024:.9f}*vref}}")
    return "\n".join(text)


def arm_ns(plan):
    """Sample edge of the last offset conversion, after which its DRDY switches the trim pins."""
    groups = [group for group, _ in plan]
    count = groups.count("offset")
    if count == 0 or groups[:count] != ["offset"] * count:
        raise ValueError("the plan must start with its offset conversions, and hold every one of them there")
    if count == len(groups):
        raise ValueError("the plan holds no conversion after the offset ones")
    return (count - 1) * codes_plan.PERIOD_NS + codes_plan.ACQUISITION_NS


def trim_pins(untrimmed, code):
    """Each TRIM pin through 1 kohm: held, or switched by trim_on or trim_off."""
    for value in (untrimmed, code):
        if not 0 <= value < 1 << TRIM_BITS:
            raise ValueError(f"trim code {value} needs more than {TRIM_BITS} bits")
    lines = []
    for bit in reversed(range(TRIM_BITS)):
        before, after = untrimmed >> bit & 1, code >> bit & 1
        if before != after:
            lines.append(f"Rt{bit} {'trim_on' if after else 'trim_off'} TRIM{bit} 1k")
        elif before:
            lines += [f"Vt{bit} t{bit} 0 {{vdd}}", f"Rt{bit} t{bit} TRIM{bit} 1k"]
        else:
            lines.append(f"Rt{bit} TRIM{bit} 0 1k")
    return "\n".join(lines)


def deck(code, header, netlist, stdcells, logic, plan, untrimmed=codes_plan.UNTRIMMED_CODE):
    """Deck text of one run of conversions, $ROOT standing for the project's folder.

    A run that starts with the offset conversions switches the trim pins
    from the untrimmed code to code after them; any other run holds code.
    """
    switched = bool(plan) and plan[0][0] == "offset"
    arm = arm_ns(plan) if switched else None
    # run into the next acquisition, where the last word is read
    stop = len(plan) * codes_plan.PERIOD_NS + codes_plan.ACQUISITION_NS
    static = [n for n, (group, _) in enumerate(plan) if group == "static"]
    routed = " ".join(f"{group} $&routed_{group}_ns" for group in ROUTED_GROUPS)
    vectors = " ".join(SAVED)
    if switched:
        trim = f"""* Trim code {untrimmed} for the offset conversions, then {code}. The pins switch
* at the DRDY of the last offset conversion, the first after the arm edge
* at {arm:.0f} ns, so the ring's bias settles through the rest of that
* conversion's window and the next acquisition.
Varm arm 0 PWL(0 0 {arm:.0f}n 0 {arm + 0.2:.1f}n {{vdd}})
Atrig [arm DRDY] [d_arm d_drdy] trim_in
Aswap d_arm d_drdy NULL NULL d_on d_off trim_latch
Atrim [d_on d_off] [trim_on trim_off] trim_out
.model trim_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}})
.model trim_latch d_dff(ic=0)
.model trim_out dac_bridge(out_low=0 out_high={{vdd}} t_rise=1n t_fall=1n)
{trim_pins(untrimmed, code)}"""
        said = f"offset conversions at trim code {untrimmed}, the rest at {code}"
    else:
        trim = f"""* trim code {code} throughout; trim_on, saved beside the pins, rests low
{trim_pins(code, code)}
Rtrim_on trim_on 0 1k"""
        said = f"every conversion at trim code {code}"
    if static:
        window = (static[0] * codes_plan.PERIOD_NS, (static[-1] + 1) * codes_plan.PERIOD_NS)
        power = f"""meas tran idd avg i(vdd) from={window[0]:.0f}n to={window[1]:.0f}n
meas tran iref avg i(vref) from={window[0]:.0f}n to={window[1]:.0f}n
let analog_power_uw = -(idd*vdd_c + iref*vref_c)*1e6
print analog_power_uw
print analog_power_uw > power.txt"""
    else:
        power = "* no static conversion here, so no power window"
    steps = f"* {XTRTOL_REASON}\nset xtrtol={XTRTOL}"
    return f"""SILTRIMSAR codes bench
.include {header}
.include {netlist}
.include $ROOT/cells/siltrimsar.spice
.include {stdcells}
.csparam vdd_c = {{vdd}}
.csparam vref_c = {{vref}}

* routed logic
* d_cosim would add its default 1 ns to every output, so it takes its share of
* the routed delays from make flow, which the macro's buffers complete.
.include $ROOT/build/flow/routed_delays.spice
.model siltrimsar_logic d_cosim simulation="ivlng" delay={{routed_cosim_delay}} sim_args=["{logic}"]

* supplies
Vdd VDD 0 {{vdd}}
Vref VREF 0 {{vref}}

* differential input, 200 ohm a side
Vinp sp 0 PWL(0 {{vdd/2}}
{pwl(plan, +1)})
Vinn sn 0 PWL(0 {{vdd/2}}
{pwl(plan, -1)})
Rinp sp VINP 200
Rinn sn VINN 200

* clock and reset
Vclk clk_s 0 PULSE(0 {{vdd}} 0 200p 200p {codes_plan.ACQUISITION_NS:.0f}n {codes_plan.PERIOD_NS:.0f}n)
Rclk clk_s CLK 100
Vrst rst_s 0 PWL(0 0 100n 0 100.2n {{vdd}})
Rrst rst_s RST_N 100

{trim}

* The logic holds the top-plate switch open at the operating point, so the
* floating top plates start at VTOP as after any earlier acquisition.
.ic v(xdut.top_p)={{0.5*vref}} v(xdut.top_n)={{0.5*vref}}
Xdut VDD 0 VREF VINP VINN CLK RST_N TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ {' '.join(BITS)} DRDY TFLAG siltrimsar

* Keep ngspice's own 1 uV voltage tolerance here. At the configuration's
* 10 uV, with xtrtol 5, every codes run stopped with a timestep too small.
.options vntol=1e-6

* output loads
{chr(10).join(f'C{b} {b} 0 5f' for b in BITS)}
Cdrdy DRDY 0 5f
Ctflag TFLAG 0 5f

.control
set num_threads=1
{steps}
echo "codes: {said}"
echo "codes: routed logic delays (ns) {routed}"
save {vectors} i(vdd) i(vref)
tran 0.5n {stop:.0f}n 0 10n
rusage totiter traniter tranpoints accept rejected
{power}
* one core device's mismatch, the same chip as the model's decks of this seed
let core_delvto_mv = @n.xdut.xcore.xinp_xcmp_dip_xcmp_tail.nsg13_lv_nmos[delvto]*1e3
print core_delvto_mv
wrdata codes.txt {vectors}
.endc
.end
"""
