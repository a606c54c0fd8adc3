import math
import textwrap

import numpy as np

from palm import bench, synthesis

TONE = 1e6
OUTPUT_PEAK = 0.1

# palm_core: eight diode-connected units per side as the load, six in the output stage, 2 pF
LOAD_UNITS = 8
STAGE_UNITS = 6
LOAD_CAP = 2e-12

STAGES = ("input", "section1", "section2", "section3", "load", "stage")

# Currents are those of one side, which is how the Norton source's value enters inp and leaves
# inn, and voltages are differential. The load's gain is therefore twice one side's resistance.
UNITS = {"input": "A/A", "section1": "A/A", "section2": "A/A", "section3": "A/A",
         "load": "V/A", "stage": "V/V"}


def _sections():
    for counts, section in zip(synthesis.NETLISTED, synthesis.split()):
        yield counts, section, section["q"] * counts["gQ"] / counts["gA"]


def section_gains(frequency=TONE, fp=bench.FP[0]):
    """Current gain of each mapped biquad with ideal cells, as the synthesis has it."""
    w = np.array([frequency / fp])
    return [complex(synthesis.biquad(counts, section["w0"], rho, w)["out"][0])
            for counts, section, rho in _sections()]


def loaded_section_gains(cells, frequency=TONE, fp=bench.FP[0], nodes=True, outputs=True):
    """Current gain of each section into the next one, with the cells' own conductances.

    cells holds per-unit conductances normalised to the unit gm: transconductor_output is
    the differential output conductance of a transconductor (negative, because the cross
    pair is wider than the diode pair), mirror_input and mirror_output those of one mirror
    unit, and mirror_error the measured mirror ratio over its unit count. Each node carries
    the output conductance of every cell that drives it, and each section's output
    current divides between the next input (or the load) and its own output cells. nodes
    and outputs leave either part out, to show what each contributes.
    """
    s = 1j * frequency / fp
    g_out, g_in, g_mirror = (cells[key] for key in ("transconductor_output", "mirror_input",
                                                    "mirror_output"))
    receivers = [count["n_in"] * g_in for count in synthesis.NETLISTED[1:]]
    receivers.append(cells["load_admittance"])
    gains = []
    for (counts, section, rho), receiver in zip(_sections(), receivers):
        c1_node, c2_node = synthesis.capacitances(counts, section["w0"], rho)
        a, d = (cells["mirror_error"] * gain for gain in synthesis.mirror_gains(counts))
        node1 = (counts["gQ"] + nodes * ((counts["gA"] + counts["gQ"]) * g_out
                                         + counts["n_a"] * g_mirror + counts["gD"] * g_in))
        node2 = nodes * counts["gB"] * g_out
        matrix = np.array([[s * c1_node + node1, counts["gA"]],
                           [-counts["gB"], s * c2_node + node2]])
        v1, v2 = np.linalg.solve(matrix, np.array([-a, 0.0]))
        source = -d - counts["c1"] * v1 + counts["c2"] * v2
        output = outputs * ((counts["c1"] + counts["c2"]) * g_out + counts["n_d"] * g_mirror)
        gains.append(complex(source * receiver / (receiver + output)))
    return gains


def design(unit_gm=synthesis.G_NETLISTED, frequency=TONE, fp=bench.FP[0]):
    """Stage gains from the synthesis and the device sizes, every unit an ideal unit_gm.

    The mirror input is n_in units, the load LOAD_UNITS and the stage STAGE_UNITS. The L 1u
    devices of the load and the stage keep the unit's W/L, so each counts as one unit.
    """
    stages = {"input": bench.NORTON / (bench.NORTON + 1 / (synthesis.NETLISTED[0]["n_in"] * unit_gm))}
    for index, gain in enumerate(section_gains(frequency, fp)):
        stages[f"section{index + 1}"] = abs(gain)
    stages["load"] = 2 / (LOAD_UNITS * unit_gm)
    pole = STAGE_UNITS * unit_gm / (2 * math.pi * LOAD_CAP)
    stages["stage"] = 1 / abs(1 + 1j * frequency / pole)
    return stages


def cell_model(cells, frequency=TONE, fp=bench.FP[0], nodes=True, outputs=True):
    """Stage gains from single cells at the filter's rails (see loaded_section_gains).

    cells holds gm in S, the normalised conductances, load_admittance in S (the load with
    the stage's gates) and stage, the stage's complex gain into 2 pF.
    """
    normalised = dict(cells, load_admittance=cells["load_admittance"] / cells["gm"])
    mirror_input = cells["mirror_input"] * cells["gm"] * synthesis.NETLISTED[0]["n_in"]
    stages = {"input": bench.NORTON / (bench.NORTON + 1 / mirror_input)}
    for index, gain in enumerate(loaded_section_gains(normalised, frequency, fp, nodes, outputs)):
        stages[f"section{index + 1}"] = abs(gain)
    stages["load"] = 2 / abs(cells["load_admittance"])
    stages["stage"] = abs(cells["stage"])
    return stages


def transimpedance(stages):
    return math.prod(stages[name] for name in STAGES)


def full_scale_input(stages, output_peak=OUTPUT_PEAK):
    """Peak Norton current for output_peak of differential output."""
    return output_peak / transimpedance(stages)


def synthesis_full_scale():
    """The synthesis's own full scale. Its half-circuit currents read as differential currents,
    twice the value of the Norton source."""
    result = synthesis.design(counts=synthesis.NETLISTED, g_u=synthesis.G_NETLISTED)
    current = result["full_scale"]["input_current"]
    return {"output_peak": synthesis.FULL_SCALE, "mirror_input_peak": current,
            "mirror_input_one_side": current / 2,
            "lowest_passband_frequency": result["full_scale"]["lowest_gain_frequency"],
            "dc_gain": result["mapped"]["dc_gain"]}


def markdown(text, width=96):
    """Reflow the paragraphs of a generated record, leaving headings and tables alone."""
    blocks = []
    for block in text.strip().split("\n\n"):
        if block.startswith(("#", "|", "```", "- ")):
            blocks.append(block)
        else:
            blocks.append(textwrap.fill(" ".join(block.split()), width))
    return "\n\n".join(blocks) + "\n"
