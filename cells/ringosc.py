#!/usr/bin/env python3
"""Ring oscillator generator

Writes the current-starved ring with its bias, trim DAC, tap mux and
clock buffers as the subcircuit ringosc.
"""

import argparse
import sys
from pathlib import Path

# device widths and lengths in um
SWITCH_N = (0.15, 0.13)
SWITCH_P = (0.3, 0.13)
SOURCE_N = (1.2, 0.25, 4)
SOURCE_P = (1.5, 0.25, 5)
SENSE_N = (0.15, 0.2)
SENSE_P = (0.45, 0.2)
LOGIC_N = (0.15, 0.13)
LOGIC_P = (0.3, 0.13)
DRIVE_N = (0.6, 0.13)
DRIVE_P = (1.2, 0.13)
RING_WIRE = "0.5f"
BIAS_N = (0.3, 0.25, 1)
FEED_N = (0.3, 0.25, 1)
BIAS_P = (0.3, 0.25, 1)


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


def inverter(name, output, input_, n_size, p_size, note=""):
    return [nmos(f"N{name}", output, input_, "vss", n_size, note),
            pmos(f"P{name}", output, input_, "vdd", p_size)]


def nand3(name, output, inputs):
    """Static NAND3 with logic sizes, input 0 nearest the output."""
    a, b, c = inputs
    return [nmos(f"N{name}a", output, a, f"{name}_x", LOGIC_N, "minimum logic size"),
            nmos(f"N{name}b", f"{name}_x", b, f"{name}_y", LOGIC_N),
            nmos(f"N{name}c", f"{name}_y", c, "vss", LOGIC_N),
            pmos(f"P{name}a", output, a, "vdd", LOGIC_P),
            pmos(f"P{name}b", output, b, "vdd", LOGIC_P),
            pmos(f"P{name}c", output, c, "vdd", LOGIC_P)]


def rising_source(k, stages):
    """Ring node and inversion count that give a rising edge k stage delays after ckc."""
    node = k % stages
    inverted = (node % 2 == 1) != ((k // stages) % 2 == 1)
    return node, inverted


def tap_chain(name, k, stages, output):
    """Sense a ring node with a small long-channel inverter and restore the polarity.

    The sense inverter always drives one logic inverter, so every tap sees the
    same load. An inverted tap needs two logic inverters, the others three,
    which also pays back the slower rising output of the sense inverter.
    """
    node, inverted = rising_source(k, stages)
    lines = [f"* {name} from ring{node}, {k} stage delays"]
    note = "long channel to limit the crowbar current on slow ring edges"
    lines += inverter(f"{name}s", f"{name}_s", f"ring{node}", SENSE_N, SENSE_P, note)
    if inverted:
        lines += inverter(f"{name}p", f"{name}_p", f"{name}_s", LOGIC_N, LOGIC_P)
        lines += inverter(f"{name}q", output, f"{name}_p", LOGIC_N, LOGIC_P)
    else:
        lines += inverter(f"{name}p", f"{name}_p", f"{name}_s", LOGIC_N, LOGIC_P)
        lines += inverter(f"{name}q", f"{name}_q", f"{name}_p", LOGIC_N, LOGIC_P)
        lines += inverter(f"{name}r", output, f"{name}_q", LOGIC_N, LOGIC_P)
    return lines, node


class Taps:
    """Buffered ring taps, each a net with one rising edge per period."""

    def __init__(self, stages):
        self.stages = stages
        self.nets = {}
        self.sensed = set()
        self.lines = []

    def net(self, k, name):
        if k in self.nets:
            return self.nets[k]
        if k < self.stages:
            chain, node = tap_chain(name, k, self.stages, name)
            self.sensed.add(node)
            self.lines += [""] + chain
        else:
            # A wrapped tap rests high while the ring is stopped and falls early in the
            # first period. Gate it with a tap half a period earlier, which rests low.
            gate = self.net(k - (self.stages + 1) // 2, f"gate{k}")
            chain, node = tap_chain(f"{name}r", k, self.stages, f"{name}_r")
            self.sensed.add(node)
            self.lines += [""] + chain
            self.lines += nand3(f"{name}g", f"{name}_n", [f"{name}_r", gate, "vdd"])
            self.lines += inverter(f"{name}i", name, f"{name}_n", LOGIC_N, LOGIC_P)
        self.nets[k] = name
        return name


def ring(stages):
    lines = ["* starved ring, stage 0 gated by en"]
    last = f"ring{stages - 1}"
    lines += [pmos("P0s", "ring0_p", "pbias", "vdd", SOURCE_P, "sets the rising slew with the trimmed current"),
              pmos("P0e", "ring0_q", "en_b", "ring0_p", SWITCH_P),
              pmos("P0a", "ring0", last, "ring0_q", SWITCH_P),
              nmos("N0a", "ring0", last, "ring0_n", SWITCH_N),
              nmos("N0e", "ring0", "en_b", "ring0_n", SWITCH_N, "holds ring0 low while en is low"),
              nmos("N0s", "ring0_n", "nbias", "vss", SOURCE_N, "sets the falling slew with the trimmed current")]
    notes = {"Ps": "five diode fingers, short so the charge parked on its drain stays small next to the ring node",
             "Pa": "twice the NMOS width for a threshold near mid-rail",
             "Na": "minimum width keeps the ring node, and so the ring current, small",
             "Ns": "four diode fingers, 0.7 ns a stage at code 16"}
    for stage in range(1, stages):
        before = f"ring{stage - 1}"
        here = f"ring{stage}"
        note = notes if stage == 1 else {}
        lines += [pmos(f"P{stage}s", f"{here}_p", "pbias", "vdd", SOURCE_P, note.get("Ps", "")),
                  pmos(f"P{stage}a", here, before, f"{here}_p", SWITCH_P, note.get("Pa", "")),
                  nmos(f"N{stage}a", here, before, f"{here}_n", SWITCH_N, note.get("Na", "")),
                  nmos(f"N{stage}s", f"{here}_n", "nbias", "vss", SOURCE_N, note.get("Ns", ""))]
    lines += ["", "* ring wire load, estimated"]
    lines += [f"XCW{stage} ring{stage} vss cparasitic c={RING_WIRE}" for stage in range(stages)]
    return lines


REFERENCE_FINGERS = 106
BASE_FINGERS = 80
UNIT = (0.5, 1.0)
DAC_LENGTH = 2.2
VGS_FINGERS = 26
RESISTOR_SEGMENTS = 4
RESISTOR_LENGTH = 200
FOLLOW_N = (10.0, 1.0)
VGS_N = (0.3, 10.0)
START_P = (0.15, 20.0)
SENSE_START_N = (1.0, 0.5)
KICK_N = (0.15, 1.0)


def bias():
    unit_width, unit_length = UNIT
    lines = ["* reference, the gate-source voltage of Nvgs across the poly resistor"]
    lines.append(pmos("Pref", "pref", "pref", "vdd", (unit_width * REFERENCE_FINGERS, unit_length, REFERENCE_FINGERS),
                      "106 fingers of the DAC unit width"))
    lines.append(nmos("Nfollow", "pref", "vgs_gate", "vgs", FOLLOW_N, "wide for a low gate-source voltage at 1.08 V"))
    lines.append(nmos("Nvgs", "vgs_gate", "vgs", "vss", VGS_N, "its gate-source voltage sets the reference"))
    lines.append(pmos("Pvgs", "vgs_gate", "pref", "vdd", (unit_width * VGS_FINGERS, unit_length, VGS_FINGERS),
                      "a quarter of the reference current keeps the loop cheap"))
    for segment in range(RESISTOR_SEGMENTS):
        top = "vgs" if segment == 0 else f"rref{segment}"
        bottom = "vss" if segment == RESISTOR_SEGMENTS - 1 else f"rref{segment + 1}"
        line = f"XRref{segment} {top} {bottom} vss rppd w=0.5u l={RESISTOR_LENGTH}u"
        if segment == 0:
            line += " ; rppd for its 10 % corner spread and low temperature coefficient"
        lines.append(line)

    lines += ["", "* start-up, pulls pref down until the loop carries current"]
    lines.append(pmos("Pstart", "start", "vss", "vdd", START_P, "long channel bleed of a few nA"))
    lines.append(nmos("Nsense", "start", "vgs", "vss", SENSE_START_N, "strong enough to hold start low once vgs is up"))
    lines.append(nmos("Nkick", "pref", "start", "vss", KICK_N, "small, leaks well under 1 nA when off"))

    lines += ["", "* comparator bias, never trimmed"]
    lines.append(pmos("Pcmp", "ibias", "pref", "vdd", (unit_width * REFERENCE_FINGERS, unit_length, REFERENCE_FINGERS),
                      "copy of the reference diode for 1 uA"))

    lines += ["", "* base current"]
    lines.append(pmos("Pbase", "nbias", "pref", "vdd", (unit_width * BASE_FINGERS, DAC_LENGTH, BASE_FINGERS),
                      "80 units against 1 to 31, so one trim step stays near 1.1 %"))

    lines += ["", "* binary trim DAC, trim4 is the MSB"]
    for bit in range(5):
        lines += inverter(f"t{bit}", f"trim{bit}_b", f"trim{bit}", LOGIC_N, LOGIC_P, "minimum logic size" if bit == 0 else "")
    for bit in range(5):
        fingers = 2 ** bit
        lines.append(pmos(f"Pu{bit}", f"dac{bit}", "pref", "vdd", (unit_width * fingers, DAC_LENGTH, fingers),
                          "2.2 times the reference length, so the DAC sum is about half the reference" if bit == 0 else ""))
        lines.append(pmos(f"Pw{bit}", "nbias", f"trim{bit}_b", f"dac{bit}", (0.5, 0.13),
                          "switch, short to keep its drop and charge small" if bit == 0 else ""))

    lines += ["", "* starving bias for the ring"]
    lines.append(nmos("Nbias", "nbias", "nbias", "vss", BIAS_N, "one finger of the ring NMOS source"))
    lines.append(nmos("Nfeed", "pbias", "nbias", "vss", FEED_N, "one finger, matches the diode"))
    lines.append(pmos("Pbias", "pbias", "pbias", "vdd", BIAS_P, "one finger of the ring PMOS source"))
    return lines


SELECT = """\
* select decoding
XMNs0 sel0_b sel0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives two mux gates
XMPs0 sel0_b sel0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNs1 sel1_b sel1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPs1 sel1_b sel1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* enable inverter
XMNen en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; drives the two gating devices of stage 0
XMPen en_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
"""


def netlist(stages, taps, ckint, command):
    lines = [f"* generated by {command}, do not edit",
             "* ringosc: starved ring oscillator with trim DAC, bias and tap mux",
             "",
             ".subckt ringosc en trim0 trim1 trim2 trim3 trim4 sel0 sel1 ckc strobe ck_int ibias vdd vss",
             "",
             *bias(),
             "",
             SELECT]
    lines += ring(stages)
    taps_used = Taps(stages)

    # clock for the comparator
    comparator_clock = taps_used.net(0, "ckc_t")
    lines_clock = inverter("ckc1", "ckc_d", comparator_clock, LOGIC_N, LOGIC_P)
    lines_clock += inverter("ckc2", "ckc", "ckc_d", DRIVE_N, DRIVE_P, "drives the comparator clock, 15 fF plus wire")

    # taps for the strobe
    tap_nets = [taps_used.net(k, f"tap{index}") for index, k in enumerate(taps, start=1)]
    lines_mux = ["* strobe mux"]
    lines_mux += nand3("mux1", "mux1_o", [tap_nets[0], "sel1_b", "sel0_b"])
    lines_mux += nand3("mux2", "mux2_o", [tap_nets[1], "sel1_b", "sel0"])
    lines_mux += nand3("mux3", "mux3_o", [tap_nets[2], "sel1", "vdd"])
    lines_mux += nand3("muxo", "strobe_d", ["mux1_o", "mux2_o", "mux3_o"])
    lines_mux += inverter("stb1", "strobe_b", "strobe_d", LOGIC_N, LOGIC_P)
    lines_mux += inverter("stb2", "strobe", "strobe_b", LOGIC_N, LOGIC_P, "drives a standard-cell input plus wire")

    # logic clock
    logic_clock = taps_used.net(ckint, "ckint_t")
    lines_logic = inverter("cki1", "ckint_b", logic_clock, LOGIC_N, LOGIC_P)
    lines_logic += inverter("cki2", "ck_int", "ckint_b", LOGIC_N, LOGIC_P, "drives a standard-cell input plus wire")

    lines += taps_used.lines
    lines += ["", "* ckc drivers"] + lines_clock
    lines += [""] + lines_mux
    lines += ["", "* ck_int drivers"] + lines_logic
    sensed = taps_used.sensed

    # equal load on unsensed nodes
    lines += ["", "* dummy sense gates, so every ring node carries the same load"]
    first = True
    for stage in range(stages):
        if stage in sensed:
            continue
        note = "gate area of a sense inverter" if first else ""
        first = False
        lines += [nmos(f"Nd{stage}", "vss", f"ring{stage}", "vss", SENSE_N, note),
                  pmos(f"Pd{stage}", "vdd", f"ring{stage}", "vdd", SENSE_P)]
    lines += ["", ".ends ringosc", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stages", type=int, default=21)
    parser.add_argument("--taps", default="8,11,13")
    parser.add_argument("--ckint", type=int, default=None)
    parser.add_argument("--output", default=str(Path(__file__).with_suffix(".spice")))
    arguments = parser.parse_args()

    taps = [int(value) for value in arguments.taps.split(",")]
    if arguments.stages % 2 == 0 or arguments.stages < 3:
        sys.exit("--stages must be odd and at least 3")
    if len(taps) != 3:
        sys.exit("--taps needs three stage counts")
    ckint = arguments.ckint
    if ckint is None:
        ckint = taps[2] + (arguments.stages + 1) // 2

    command = (f"cells/ringosc.py --stages {arguments.stages} "
               f"--taps {','.join(map(str, taps))} --ckint {ckint}")
    text = netlist(arguments.stages, taps, ckint, command)
    Path(arguments.output).write_text(text)
    print(f"wrote {arguments.output}: {arguments.stages} stages, taps {taps}, ck_int {ckint}")


if __name__ == "__main__":
    main()
