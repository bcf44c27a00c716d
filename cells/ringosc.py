#!/usr/bin/env python3
"""Ring oscillator generator

Writes the current-starved ring with its trim DAC, starving mirrors, tap mux
and clock buffers as the subcircuit ringosc. The bias reference is the
hand-written subcircuit biasref. ringosc.spice holds the devices alone, as
drawn, and ringosc_wires.spice the same subcircuit with estimated ring wire
loads for schematic benches.
"""

import argparse
import sys
from pathlib import Path

# device widths and lengths in um
SWITCH_N = (0.3, 0.13)
SWITCH_P = (0.6, 0.13)
SOURCE_N = (1.55, 1.0)
SOURCE_P = (2.8, 0.8)
SENSE_N = (0.15, 0.2)
SENSE_P = (0.45, 0.2)
LOGIC_N = (0.15, 0.13)
LOGIC_P = (0.3, 0.13)
DRIVE_N = (0.45, 0.13)
DRIVE_P = (0.9, 0.13)
RING_WIRE = "0.5f"
# ck_int is high for this many stage delays: the logic's paths from the digit register at its
# rise to the stage registers at its fall need two at the fastest ring (one failed setup)
PULSE = 2
# G2 strobe: a stage that tap1 pulls down through DELAY_SOURCES copies of the ring's
# own starving source, so its delay follows the ring's current over trim and corners
DELAY_SOURCES = 3

# Starving mirrors: the diode and its copy for the p side are stacks of
# devices at the ring sources' own length, so the ring-to-DAC ratio holds over
# corners. A single 30 um diode against the 1 um sources gave a ratio of 15.7
# at slow_cold and 29.9 at fast_hot (operating point), which the trim could not
# span. The feed stack is the shorter, so pbias carries DIODE_STACK/FEED_STACK
# of the DAC current.
DIODE_STACK = 22
FEED_STACK = 15
STACK_N = (1.5, 1.0)
BIAS_P = (2.0, 22.8)
# decoupling cap on the starving mirror's gate line
NBIAS_CAP = (30.0, 30.0)

# trim DAC
UNIT = (0.5, 1.0)
REFERENCE_FINGERS = 106
# The base and the trim bits are the same unit. The corners, the crossings of
# supply and temperature and the typical mismatch samples need ring currents
# about 2 to 1 apart (trim bench on the extracted core), so 28 units against
# 1 to 31 give a span of 2.11, from fast_hot near code 3 to fast silicon at
# 1.08 V and 0 C near code 28.
BASE_FINGERS = 28
DAC_LENGTH = 3.0


def geometry(width, length, fingers=1):
    area = width * 0.34
    perimeter = 2 * (width + 0.34)
    return (f"w={width:g}u l={length:g}u ng={fingers} as={area:.4g}p ad={area:.4g}p "
            f"ps={perimeter:.4g}u pd={perimeter:.4g}u")


def nmos(name, drain, gate, source, size, note=""):
    line = f"XM{name} {drain} {gate} {source} vss sg13_lv_nmos {geometry(*size)}"
    return f"{line} ; {note}" if note else line


def pmos(name, drain, gate, source, size, note=""):
    line = f"XM{name} {drain} {gate} {source} vdd sg13_lv_pmos {geometry(*size)}"
    return f"{line} ; {note}" if note else line


def inverter(name, output, input_, n_size=LOGIC_N, p_size=LOGIC_P, note=""):
    return [nmos(f"N{name}", output, input_, "vss", n_size, note),
            pmos(f"P{name}", output, input_, "vdd", p_size)]


def nand2(name, output, a, b, note=""):
    return [nmos(f"N{name}a", output, a, f"{name}_x", LOGIC_N, note),
            nmos(f"N{name}b", f"{name}_x", b, "vss", LOGIC_N),
            pmos(f"P{name}a", output, a, "vdd", LOGIC_P),
            pmos(f"P{name}b", output, b, "vdd", LOGIC_P)]


def nand3(name, output, a, b, c, n_size=LOGIC_N, p_size=LOGIC_P, note=""):
    return [nmos(f"N{name}a", output, a, f"{name}_x", n_size, note),
            nmos(f"N{name}b", f"{name}_x", b, f"{name}_y", n_size),
            nmos(f"N{name}c", f"{name}_y", c, "vss", n_size),
            pmos(f"P{name}a", output, a, "vdd", p_size),
            pmos(f"P{name}b", output, b, "vdd", p_size),
            pmos(f"P{name}c", output, c, "vdd", p_size)]


def rising_source(k, stages):
    """Ring node, and whether it must be inverted, for a rising edge k stage delays after ckc."""
    node = k % stages
    inverted = (node % 2 == 1) != ((k // stages) % 2 == 1)
    return node, inverted


def tap_chain(name, k, stages, output, rising=True):
    """Sense a ring node and give an edge k stage delays after ckc at output.

    Every chain starts with the same long-channel sense inverter, so every ring
    node it touches sees the same load.
    """
    node, inverted = rising_source(k, stages)
    if k >= stages:
        sys.exit(f"tap {name} at {k} stage delays wraps past half a period")
    # a ring node rising with the wanted edge needs one inverter after the sense inverter
    restore = inverted != rising
    sensed = f"{name}_s" if restore else output
    lines = [f"* {name} from ring{node}, {k} stage delay{'' if k == 1 else 's'}"]
    lines += inverter(f"{name}s", sensed, f"ring{node}", SENSE_N, SENSE_P,
                      "long channel limits the crowbar current on slow ring edges")
    if restore:
        lines += inverter(f"{name}o", output, sensed)
    return lines, node


def stage(index, before, here, enable=False):
    """Starved inverter, switches at the rails and bias sources at the output.

    The bias sources sit next to the output, so their channel charge stays on
    the switch side and never dumps onto the ring node.
    """
    notes = {}
    if index == 1:
        notes = {"Pa": "rail switch, small for a light load on the stage before",
                 "Ps": "sets the rising slew",
                 "Ns": "sets the falling slew",
                 "Na": "rail switch"}
    lines = []
    if enable:
        lines.append(pmos(f"P{index}e", f"{here}_e", "en_b", "vdd", SWITCH_P, "open while en is low"))
        lines.append(pmos(f"P{index}a", f"{here}_p", before, f"{here}_e", SWITCH_P))
    else:
        lines.append(pmos(f"P{index}a", f"{here}_p", before, "vdd", SWITCH_P, notes.get("Pa", "")))
    lines += [pmos(f"P{index}s", here, "pbias", f"{here}_p", SOURCE_P, notes.get("Ps", "")),
              nmos(f"N{index}s", here, "nbias", f"{here}_n", SOURCE_N, notes.get("Ns", "")),
              nmos(f"N{index}a", f"{here}_n", before, "vss", SWITCH_N, notes.get("Na", ""))]
    if enable:
        lines.append(nmos(f"N{index}e", here, "en_b", "vss", SWITCH_N, "holds the first node low while en is low"))
    return lines


def ring(stages, wires):
    lines = ["* starved ring, stage 0 gated by en"]
    lines += stage(0, f"ring{stages - 1}", "ring0", enable=True)
    for index in range(1, stages):
        lines += stage(index, f"ring{index - 1}", f"ring{index}")
    if wires:
        lines += ["", "* ring wire load, estimated"]
        lines += [f"XCW{index} ring{index} vss cparasitic c={RING_WIRE}" for index in range(stages)]
    return lines


def stack(name, drain, count, note):
    """Series NMOS on nbias from drain down to vss, one device a step."""
    lines = []
    for step in range(count):
        top = drain if step == 0 else f"{drain}_s{step}"
        bottom = "vss" if step == count - 1 else f"{drain}_s{step + 1}"
        lines.append(nmos(f"{name}{step}", top, "nbias", bottom, STACK_N, note if step == 0 else ""))
    return lines


def bias():
    unit_width, unit_length = UNIT
    lines = ["* reference", "Xref pref vgs_gate vgs_gate vdd vss biasref", ""]

    lines.append("* comparator bias, never trimmed")
    lines.append(pmos("Pcmp", "ibias", "pref", "vdd", (unit_width * REFERENCE_FINGERS, unit_length, REFERENCE_FINGERS),
                      "copy of the reference diode for 1 uA"))

    lines += ["", "* base current"]
    lines.append(pmos("Pbase", "nbias", "pref", "vdd", (unit_width * BASE_FINGERS, DAC_LENGTH, BASE_FINGERS),
                      "28 units against 1 to 31, a trim span of 2.11 in current"))

    lines += ["", "* binary trim DAC, trim4 is the MSB"]
    for bit in range(5):
        lines += inverter(f"t{bit}", f"trim{bit}_b", f"trim{bit}", note="minimum logic size" if bit == 0 else "")
    lines += ["* Each switch sits at its source's supply end, so a source's drain is nbias itself and the",
              "* node between them is held at vdd while the bit is on. With the switch at the drain end,",
              "* the drawn wire of dac0 beside tap1 and tap3 kicked the half-on switch every period and",
              "* moved the ring current by half a step with bit 0 alone."]
    for bit in range(5):
        fingers = 2 ** bit
        lines.append(pmos(f"Pu{bit}", "nbias", "pref", f"dac{bit}", (unit_width * fingers, DAC_LENGTH, fingers),
                          "3 times the reference length, so a unit carries about a third of a reference unit" if bit == 0 else ""))
        lines.append(pmos(f"Pw{bit}", f"dac{bit}", f"trim{bit}_b", "vdd", (0.5 * max(1, fingers // 4), 0.13),
                          "switch, its width following the bit's current from bit 2 up: a 0.5 um switch "
                          "at 16 units took 0.11 of a step off the MSB (operating point, extracted core)" if bit == 0 else ""))

    lines += ["", "* starving mirrors for the ring"]
    lines += stack("Nbias", "nbias", DIODE_STACK, "a source's length, so the ratio holds over corners")
    lines += stack("Nfeed", "pbias", FEED_STACK, f"{DIODE_STACK}/{FEED_STACK} of the DAC current into pbias, "
                   "so rise and fall currents keep their ratio")
    for half in ("a", "b"):
        lines.append(f"XCnb{half} nbias vss cap_cmim w={NBIAS_CAP[0]:g}u l={NBIAS_CAP[1]:g}u"
                     + (" ; two of about 1.4 pF: hold nbias through the ring's kicks after enable, "
                        "which moved the trim steps" if half == "a" else ""))
    lines.append(pmos("Pbias", "pbias", "pbias", "vdd", BIAS_P, "long for matching"))
    return lines


def netlist(stages, taps, ckint, command, wires=False):
    title = "with estimated ring wire loads, for schematic benches" if wires else "devices only, as drawn"
    lines = [f"* generated by {command}, do not edit",
             "* ringosc: starved ring oscillator with trim DAC, bias and tap mux",
             f"* {title}",
             "",
             ".subckt ringosc en trim0 trim1 trim2 trim3 trim4 sel0 sel1 ckc strobe ck_int ibias vdd vss",
             "",
             *bias(),
             "",
             "* enable and select inverters"]
    lines += inverter("en", "en_b", "en", (0.3, 0.13), (0.6, 0.13), "drives the two gating devices of stage 0")
    lines += inverter("s0", "sel0_b", "sel0")
    lines += inverter("s1", "sel1_b", "sel1")
    lines += [""] + ring(stages, wires)

    sensed = set()
    chains = []
    sources = [("ckc", 0, "ckc_b", False), ("tap1", taps[0], "tap1", True), ("tap3", taps[1], "tap3", True)]
    fall = ckint + PULSE
    sources += [("cki", ckint, "cki_t", True), ("ckf", fall - stages, "ckf_t", True)]
    for name, k, output, rising in sources:
        chain, node = tap_chain(name, k, stages, output, rising)
        if node in sensed:
            sys.exit(f"ring{node} would carry two sense inverters")
        sensed.add(node)
        chains += [""] + chain
    lines += chains

    lines += ["", "* ckc driver"]
    lines += inverter("ckd", "ckc", "ckc_b", DRIVE_N, DRIVE_P, "drives the comparator clock, 3 fF of gates plus wire")

    lines += ["", "* ck_int driver"]
    lines += [f"* A pulse from {ckint} to {fall} stage delays after the rise of ckc: the logic captures",
              "* the digit at its rise, two stage delays after tap3, and moves the DAC at its fall,",
              f"* {2 * stages - fall} stage delays before the next ckc. ckf_t is high from {fall - stages} to {fall} stage delays."]
    lines += nand2("ckg", "cki_b", "cki_t", "ckf_t", "high from the tap's rise to the fall of ckf_t")
    lines += inverter("cki", "ck_int", "cki_b", note="drives a standard-cell input plus wire")

    lines += ["", "* G2 strobe, a starved stage after tap1"]
    lines.append(pmos("Pdlya", "tap2_b", "tap1", "vdd", SWITCH_P, "resets while tap1 is low"))
    for copy in range(DELAY_SOURCES):
        lines.append(nmos(f"Ndly{copy}", "tap2_b", "nbias", "tap2_n", SOURCE_N,
                          "the ring's own source, repeated for a fraction of a stage delay" if copy == 0 else ""))
    lines.append(nmos("Ndlya", "tap2_n", "tap1", "vss", SWITCH_N))
    lines += inverter("t2o", "tap2", "tap2_b", DRIVE_N, DRIVE_P, "drives the mux across the logic row")

    lines += ["", "* strobe mux, tap1 for G1, tap2 for G2 and tap3 for G3"]
    lines += nand2("late", "late", "sel1_b", "sel0_b", "sel is 01 or 10")
    lines += inverter("early", "early", "late")
    lines += nand2("mux1", "mux1_o", "tap1", "early")
    lines += nand2("mux2", "mux2_o", "tap2", "sel0")
    lines += nand2("mux3", "mux3_o", "tap3", "sel1")
    lines += nand3("muxo", "strobe", "mux1_o", "mux2_o", "mux3_o", DRIVE_N, DRIVE_P,
                   "drives two latch tails and 11 fF of wire with a sharp rise")

    lines += ["", "* dummy sense gates, so every ring node carries the same load"]
    first = True
    for index in range(stages):
        if index in sensed:
            continue
        note = "gate area of a sense inverter" if first else ""
        first = False
        lines += [nmos(f"Nd{index}", "vss", f"ring{index}", "vss", SENSE_N, note),
                  pmos(f"Pd{index}", "vdd", f"ring{index}", "vdd", SENSE_P)]
    lines += ["", ".ends ringosc", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stages", type=int, default=7)
    parser.add_argument("--taps", default="3,4", help="stage delays of tap1 and of tap3; G2 strobes between them")
    parser.add_argument("--ckint", type=int, default=6,
                        help="stage delays of ck_int's rise; it falls PULSE stage delays later, past the fall of ckc")
    parser.add_argument("--output", default=str(Path(__file__).with_suffix(".spice")))
    parser.add_argument("--wires-output", default=str(Path(__file__).with_name("ringosc_wires.spice")),
                        help="the same subcircuit with the estimated ring wire loads")
    arguments = parser.parse_args()

    taps = [int(value) for value in arguments.taps.split(",")]
    ckint = arguments.stages if arguments.ckint is None else arguments.ckint
    if arguments.stages % 2 == 0 or arguments.stages < 3:
        sys.exit("--stages must be odd and at least 3")
    if len(taps) != 2 or not 0 < taps[0] < taps[1] < ckint < arguments.stages:
        sys.exit("--taps needs two stage counts, 0 < tap1 < tap3 < ck_int < stages")
    if not arguments.stages < ckint + PULSE < arguments.stages + taps[0]:
        sys.exit("ck_int must fall after ckc falls and before tap1 of the next half period")

    command = (f"cells/ringosc.py --stages {arguments.stages} "
               f"--taps {','.join(map(str, taps))} --ckint {ckint}")
    Path(arguments.output).write_text(netlist(arguments.stages, taps, ckint, command))
    Path(arguments.wires_output).write_text(netlist(arguments.stages, taps, ckint, command, wires=True))
    print(f"wrote {arguments.output} and {arguments.wires_output}: "
          f"{arguments.stages} stages, taps {taps}, ck_int {ckint}")


if __name__ == "__main__":
    main()
