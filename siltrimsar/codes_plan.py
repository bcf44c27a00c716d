"""Input sequence of the codes bench.

Inputs are in LSB of the differential input (VREF/512), zero at mid-scale.
Conversion n starts with CLK rising at n * PERIOD_NS and samples at the
falling edge ACQUISITION_NS later.
"""

PERIOD_NS = 1000.0
ACQUISITION_NS = 250.0

# The offset conversions run at the untrimmed code, and every later one at
# the code that the procedure chooses on the model.
UNTRIMMED_CODE = 0

# offset: one LSB period around mid-scale in 1/4 LSB steps, which resolves
# the mean to 1/8 LSB
OFFSET_INPUTS = [-0.5 + (i + 0.5) / 4 for i in range(4)]


# code rows: 16 code centres across full scale, alternating halves
def _static_inputs():
    centres = [32 * (2 * i - 15) + 0.5 for i in range(16)]
    order = []
    for i in range(8):
        order += [centres[i], centres[15 - i]]
    return order


STATIC_INPUTS = _static_inputs()

# redundancy: inputs 0.1 and 2.1 LSB above a transition
FLAG_INPUTS = [0.1, 2.1]

# slow decisions: 0.25 LSB either side of transitions decided in G3
EDGE_INPUTS = [100.25, -199.75]


def sequence(flags=True, edges=True):
    """Every conversion of the bench as (group, input_lsb)."""
    plan = [("offset", x) for x in OFFSET_INPUTS]
    plan += [("static", x) for x in STATIC_INPUTS]
    if flags:
        plan += [("flag", x) for x in FLAG_INPUTS]
    if edges:
        plan += [("edge", x) for x in EDGE_INPUTS]
    return plan


def parts(plan, count):
    """The plan in count runs of consecutive conversions, each as (lead, conversions).

    Every run after the first starts again from reset, so it converts the
    input before its first one as a lead-in, which is not judged. Each
    judged conversion then follows the same input as in one long run.
    """
    if not 1 <= count <= len(plan):
        raise ValueError(f"{len(plan)} conversions cannot be split into {count} runs")
    edges = [round(index * len(plan) / count) for index in range(count + 1)]
    return [(plan[start - 1] if start else None, plan[start:stop]) for start, stop in zip(edges, edges[1:])]
