#!/usr/bin/env python3
"""Passband gain from the Norton current to the output, stage by stage, at tt in the 10 MHz
range with the drawn blocks extracted, against the synthesis."""
import cmath
import json
import math
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, signal_level, spice, synthesis  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RECORD = ROOT / "runs" / "signal_level"
CORNER = "tt"
RANGE_5M = 0
GM_CODE, Q_CODE = bench.TRIM_START[(CORNER, RANGE_5M)]

# 0 V probes in a copy of palm_core, each reading the current into the next stage
PROBES = ("input", "section1", "section2", "section3")
SPLICES = {
    ".subckt palm_core ": ".subckt palm_core_probed ",
    ".ends palm_core": ".ends palm_core_probed",
    "xsection1 inp inn a1p a1n": "vprobe_input_p inp s1p 0\nvprobe_input_n inn s1n 0\n"
                                 "xsection1 s1p s1n a1p a1n",
    "xsection2 a1p a1n a2p a2n": "vprobe_section1_p a1p s2p 0\nvprobe_section1_n a1n s2n 0\n"
                                 "xsection2 s2p s2n a2p a2n",
    "xsection3 a2p a2n a3p a3n": "vprobe_section2_p a2p s3p 0\nvprobe_section2_n a2n s3n 0\n"
                                 "vprobe_section3_p o3p a3p 0\nvprobe_section3_n o3n a3n 0\n"
                                 "xsection3 s3p s3n o3p o3n",
}
# the new nodes start where their partners sat: without these nodesets the operating point
# took 2000 iterations and a minute instead of 16 iterations
PARTNERS = {"xdut.s1p": "inp", "xdut.s1n": "inn", "xdut.s2p": "xdut.a1p", "xdut.s2n": "xdut.a1n",
            "xdut.s3p": "xdut.a2p", "xdut.s3n": "xdut.a2n", "xdut.o3p": "xdut.a3p",
            "xdut.o3n": "xdut.a3n"}
NODESET = re.compile(r"^\.nodeset v\((\S+)\) = (\S+)$")


def probed_core(s):
    text = (ROOT / "spice" / "palm_core.spice").read_text()
    for old, new in SPLICES.items():
        if text.count(old) != 1:
            raise spice.SimulationError(f"spice/palm_core.spice: '{old}' is not there exactly once")
        text = text.replace(old, new)
    path = s.folder / "palm_core_probed.spice"
    path.write_text(text)
    return path


def operating_nodes(s):
    nodes = {}
    for line in (s.folder / "operating_point.ns").read_text().splitlines():
        match = NODESET.match(line)
        if match:
            nodes[match.group(1)] = float(match.group(2))
    return nodes


def partner_nodesets(nodes):
    missing = [old for old in PARTNERS.values() if old not in nodes]
    if missing:
        raise spice.SimulationError("the operating point has no node " + ", ".join(missing))
    return "\n".join(f".nodeset v({new})={nodes[old]:.6f}" for new, old in PARTNERS.items())


def complex_prints(name, expression):
    return [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})",
            f"print {name}_re {name}_im"]


def read_complex(values, name):
    try:
        return complex(values[f"{name}_re"], values[f"{name}_im"])
    except KeyError:
        raise spice.SimulationError(f"{name} was not printed") from None


def measure_filter(s, nodes):
    core = probed_core(s)
    control = []
    for stage in PROBES:
        control += complex_prints(f"i_{stage}", f"(i(v.xdut.vprobe_{stage}_p) - "
                                                f"i(v.xdut.vprobe_{stage}_n)) / 2")
    control += complex_prints("v_load", "v(xdut.a3p) - v(xdut.a3n)")
    control += complex_prints("v_out", "v(outp) - v(outn)")
    deck = "\n".join([
        f"* palm_core with current probes between its stages, ac at {signal_level.TONE:g} Hz",
        s.includes(), f".include {core}", bench.AC_OPTIONS,
        bench.core_static(s, GM_CODE, Q_CODE).replace(" palm_core\n", " palm_core_probed\n"),
        bench.norton(), bench.start_point(s, GM_CODE, Q_CODE), partner_nodesets(nodes),
        ".control", f"ac lin 1 {signal_level.TONE:g} {signal_level.TONE:g}", *control,
        ".endc", ".end", ""])
    values = s.run(deck, "filter_stages")
    levels = [1.0] + [read_complex(values, f"i_{stage}") for stage in PROBES]
    levels += [read_complex(values, "v_load"), read_complex(values, "v_out")]
    return {stage: levels[index + 1] / levels[index]
            for index, stage in enumerate(signal_level.STAGES)}


def measure_cells(s, nodes, rails):
    """Single cells on the filter's rails, biased at the filter's node voltages."""
    node_cm = nodes["xdut.xsection3.n2p"]
    units = signal_level.LOAD_UNITS
    output_cm = nodes["xdut.a3p"]
    deck = "\n".join([
        "* single cells at the trimmed rails of the filter, ac at the tone",
        s.includes(), bench.AC_OPTIONS,
        f"vvdd vdd 0 {rails['vd']:.6f}", f"vvddq vddq 0 {rails['vq']:.6f}",

        "* transconductor gm",
        f"vgm_ip gm_ip 0 dc {node_cm:.6f} ac 0.5", f"vgm_in gm_in 0 dc {node_cm:.6f} ac -0.5",
        f"vgm_op gm_op 0 {output_cm:.6f}", f"vgm_on gm_on 0 {output_cm:.6f}",
        "xgm gm_ip gm_in gm_op gm_on vdd vddq 0 transconductor",

        "* transconductor output conductance",
        f"vgo_ip go_ip 0 {node_cm:.6f}", f"vgo_in go_in 0 {node_cm:.6f}",
        f"vgo_op go_op 0 dc {output_cm:.6f} ac 0.5", f"vgo_on go_on 0 dc {output_cm:.6f} ac -0.5",
        "xgo go_ip go_in go_op go_on vdd vddq 0 transconductor",

        "* mirror input and ratio, section 1's mirror",
        "imi 0 mi_in dc 0 ac 1",
        f"vmi_1 mi_1 0 {node_cm:.6f}", f"vmi_2 mi_2 0 {output_cm:.6f}",
        "xmi mi_in mi_1 mi_2 vdd 0 current_mirror nin=4 n1=10 n2=7",

        "* mirror output conductance",
        f"vmo_1 mo_1 0 dc {node_cm:.6f} ac 1", f"vmo_2 mo_2 0 {output_cm:.6f}",
        "xmo mo_in mo_1 mo_2 vdd 0 current_mirror nin=4 n1=10 n2=7",

        "* load with the stage into 2 pF, held at the filter's load voltage",
        f"vload load 0 dc {output_cm:.6f} ac 1",
        f"xload_n load load 0 0 sg13_lv_nmos w={0.3 * units:g}u l=1u ng={units}",
        f"xload_p load load vdd vdd sg13_lv_pmos w={2.4 * units:g}u l=1u ng={units}",
        f"xstage load stage vdd 0 inverter_stage n={signal_level.STAGE_UNITS}",
        f"cstage stage 0 {signal_level.LOAD_CAP:g}",

        ".control", f"ac lin 1 {signal_level.TONE:g} {signal_level.TONE:g}",
        *complex_prints("gm", "i(vgm_op) - i(vgm_on)"),
        *complex_prints("go", "-(i(vgo_op) - i(vgo_on))"),
        *complex_prints("mi_v", "v(mi_in)"),
        *complex_prints("mi_a", "i(vmi_1)"),
        *complex_prints("mo", "-i(vmo_1)"),
        *complex_prints("load", "-i(vload)"),
        *complex_prints("stage", "v(stage) / v(load)"),
        ".endc", ".end", ""])
    values = s.run(deck, "cells")
    gm = abs(read_complex(values, "gm").real)
    counts = synthesis.NETLISTED[0]
    return {
        "gm": gm,
        "transconductor_output": read_complex(values, "go").real / gm,
        "mirror_input": (1 / read_complex(values, "mi_v")).real / counts["n_in"] / gm,
        "mirror_output": read_complex(values, "mo").real / counts["n_a"] / gm,
        "mirror_error": abs(read_complex(values, "mi_a")) / (counts["n_a"] / counts["n_in"]),
        "load_admittance": read_complex(values, "load"),
        "stage": read_complex(values, "stage"),
    }


def table(design, cells, measured):
    magnitude = {stage: abs(value) for stage, value in measured.items()}
    rows = [(stage, signal_level.UNITS[stage], design[stage], cells[stage], magnitude[stage],
             cmath.phase(measured[stage])) for stage in signal_level.STAGES]
    rows.append(("total", "V/A", signal_level.transimpedance(design),
                 signal_level.transimpedance(cells), signal_level.transimpedance(magnitude),
                 cmath.phase(math.prod(measured.values()))))
    lines = ["| Stage | Unit | Synthesis | Cells | Measured | Measured / synthesis | "
             "Measured / cells | Phase (deg) |", "|---|---|---|---|---|---|---|---|"]
    for stage, unit, synthesised, modelled, value, phase in rows:
        if unit == "V/A":
            unit, shown = "kohm", [f"{x / 1e3:.2f}" for x in (synthesised, modelled, value)]
        else:
            shown = [f"{x:.4f}" for x in (synthesised, modelled, value)]
        lines.append(f"| {stage} | {unit} | {' | '.join(shown)} | {value / synthesised:.4f} | "
                     f"{value / modelled:.4f} | {math.degrees(phase):.1f} |")
    return "\n".join(lines)


def factors(cells):
    """Each section's gain over the synthesis split into the mirror ratio, node losses and
    output division."""
    bare = signal_level.cell_model(cells, nodes=False, outputs=False)
    nodes = signal_level.cell_model(cells, outputs=False)
    outputs = signal_level.cell_model(cells, nodes=False)
    both = signal_level.cell_model(cells)
    design = signal_level.design()
    return {f"section{k}": {"mirror_ratio": bare[f"section{k}"] / design[f"section{k}"],
                            "node_losses": nodes[f"section{k}"] / bare[f"section{k}"],
                            "output_division": outputs[f"section{k}"] / bare[f"section{k}"],
                            "cells": both[f"section{k}"] / design[f"section{k}"]}
            for k in (1, 2, 3)}


def factor_table(parts, measured, design):
    lines = ["| Section | Mirror ratio | Node losses | Output division | Cells, all three | "
             "Measured |", "|---|---|---|---|---|---|"]
    for stage, part in parts.items():
        lines.append(f"| {stage} | {part['mirror_ratio']:.4f} | {part['node_losses']:.4f} | "
                     f"{part['output_division']:.4f} | {part['cells']:.4f} | "
                     f"{abs(measured[stage]) / design[stage]:.4f} |")
    return "\n".join(lines)


def readme(run, rails, cells, design, model, measured, full_scale):
    parts = factors(cells)
    model_total = signal_level.transimpedance(model)
    measured_total = signal_level.transimpedance({k: abs(v) for k, v in measured.items()})
    synthesised = signal_level.synthesis_full_scale()
    change = full_scale["measured"] / bench.FULL_SCALE_INPUT - 1
    return signal_level.markdown(f"""# Signal level

This record is written by scripts/signal_level.py (make signal-level).

The filter takes a differential Norton current at inp and inn (20 kohm per side) and gives a
differential voltage at outp and outn. Its passband gain is the product of six stages: the
division of the Norton current between the source resistors and section 1's four-unit mirror
input, the current gain of each section into the next section's mirror input (section 3 into
the diode load), the diode load, which turns current into voltage, and the inverter stage
(k_u = -1, into 2 pF per side). Currents are those of one side, which is the value of the
Norton source, and voltages are differential, so the load turns one side's current into twice
one side's voltage.

## Stages

Every measured figure comes from transistors with the drawn blocks extracted, in run {run} (make
signal-level). The run takes tt, the 10 MHz range and the CI run's trimmed codes (gm_code
{GM_CODE}, q_code {Q_CODE}), and simulates one ac point at {signal_level.TONE / 1e6:g} MHz on a
copy of palm_core with 0 V probes between the stages. The rails sat at vdd {rails['vd']:.4f} V
and vddq {rails['vq']:.4f} V.

The synthesis column takes the mapped biquads of palm/synthesis.py at
{signal_level.TONE / bench.FP[0]:g} fp with ideal cells of {synthesis.G_NETLISTED * 1e6:.1f} uS
(`G_NETLISTED`), and the device sizes for the mirror input, the load and the stage. The cells
column replaces the ideal cells by single cells simulated in the same run on the same rails and
at the filter's node voltages (`cell_model` in palm/signal_level.py). The unit gm came out at
{cells['gm'] * 1e6:.1f} uS ({cells['gm'] / synthesis.G_NETLISTED:.3f} of `G_NETLISTED`), the
transconductor's differential output conductance at {cells['transconductor_output'] * 100:+.1f}%
of gm, a mirror unit's input at {cells['mirror_input'] * 100:.1f}% and its output at
{cells['mirror_output'] * 100:.2f}% of gm, and the mirror ratio at {cells['mirror_error']:.4f} of
its unit count. The phase column carries the inversion of the mirrors and of the stage.

{table(design, model, measured)}

## Full-scale input

Full scale is 100 mV peak differential output (200 mV peak-to-peak). The measured stage product
at {signal_level.TONE / 1e6:g} MHz puts it at {full_scale['measured'] * 1e6:.3f} uA peak of
Norton current, {100 * change:+.1f}% from the {bench.FULL_SCALE_INPUT * 1e6:.3f} uA of
`FULL_SCALE_INPUT` in palm/bench.py, which takes its value from this record (it was 0.79 uA,
fitted from a function run, before this record existed). The cells model gives {full_scale['cells'] * 1e6:.3f} uA and the ideal
synthesis {full_scale['synthesis'] * 1e6:.3f} uA.

The ac point is small-signal, so the figure holds for a 1 MHz tone well below compression. The
HD3 bench scales its input to 100 mV itself and does not depend on it.

## Where the gain comes from

The cells model follows the measurement within {100 * abs(model_total / measured_total - 1):.1f}%,
so three effects of the cells explain the difference from the synthesis. Each factor below is
taken against the synthesis with the other two left out.

{factor_table(parts, measured, design)}

Every transconductor output has a negative differential conductance
({cells['transconductor_output'] * 100:+.1f}% of gm at these rails), because the cross pair is
14.25% wider than the diode pair, and the synthesis leaves it out. On node 2 of a section it is
the only loss, so it lifts the node's low-frequency voltage and with it the c2 current, most
where gQ is large beside gA (section 3). At a section's output the current divides between the
receiving input and the section's own c1, c2 and mirror outputs, whose net conductance is
negative, so more than the whole current goes on. This stays small against the 24-unit and
33-unit mirror inputs of sections 2 and 3, but section 3 drives its
{synthesis.NETLISTED[2]['c2']} output cells into a load of only {signal_level.LOAD_UNITS} units.
The mirror ratio was measured with the outputs held at the filter's node voltages. The input
division, the load and the stage follow from the unit conductance and stay within half a percent
of the synthesis.

The synthesis works on the half circuit. Read as differential quantities, its `FULL_SCALE` is
the pin table's 100 mV peak and its currents are differential currents, twice the value of the
Norton source, which enters inp and leaves inn. Its {synthesised['mirror_input_peak'] * 1e6:.2f}
uA peak into the mirror (at `G_NETLISTED`) is therefore {synthesised['mirror_input_one_side'] * 1e6:.2f}
uA in the terms of this table, while its node swings compare directly with differential node
voltages at full scale. doc/failures.rst ("Full-scale input was 1.8 times too large") took the
synthesis's current as a Norton value. By the figures there (90.7 mV from 1.15 uA), its factor
1.8 was the factor 2 of the current definition with the cells of that time 9% below the
synthesis. At these codes the circuit has {measured_total / signal_level.transimpedance(design):.2f}
times the synthesis's gain, and the factors above account for all of it.
""")


def main():
    started = time.time()
    s = bench.setup("signal_level", CORNER, RANGE_5M)
    rails = bench.operating_point(s, GM_CODE, Q_CODE)
    nodes = operating_nodes(s)
    measured = measure_filter(s, nodes)
    cells = measure_cells(s, nodes, rails)

    design = signal_level.design()
    model = signal_level.cell_model(cells)
    full_scale = {"measured": signal_level.full_scale_input({k: abs(v) for k, v in measured.items()}),
                  "cells": signal_level.full_scale_input(model),
                  "synthesis": signal_level.full_scale_input(design)}
    run = str(s.folder.relative_to(ROOT))
    record = {
        "run": run, "view": "transistors, drawn blocks extracted", "corner": CORNER,
        "range_5m": RANGE_5M, "gm_code": GM_CODE, "q_code": Q_CODE,
        "frequency": signal_level.TONE, "vdd": rails["vd"], "vddq": rails["vq"],
        "stages": {stage: {"unit": signal_level.UNITS[stage], "synthesis": design[stage],
                           "cells": model[stage], "measured": abs(measured[stage]),
                           "measured_phase_deg": math.degrees(cmath.phase(measured[stage])),
                           "ratio": abs(measured[stage]) / design[stage]}
                   for stage in signal_level.STAGES},
        "transimpedance": {"synthesis": signal_level.transimpedance(design),
                           "cells": signal_level.transimpedance(model),
                           "measured": abs(math.prod(measured.values()))},
        "cells": {key: (abs(value) if isinstance(value, complex) else value)
                  for key, value in cells.items()},
        "section_factors": factors(cells),
        "synthesis_full_scale": signal_level.synthesis_full_scale(),
        "full_scale_input": full_scale,
        "full_scale_input_bench": bench.FULL_SCALE_INPUT,
        "full_scale_input_change": full_scale["measured"] / bench.FULL_SCALE_INPUT - 1,
        "seconds": round(time.time() - started, 1),
    }
    RECORD.mkdir(parents=True, exist_ok=True)
    (RECORD / "signal_level.json").write_text(json.dumps(record, indent=1) + "\n")
    (RECORD / "README.md").write_text(readme(run, rails, cells, design, model, measured, full_scale))
    print(table(design, model, measured))
    bench.emit(full_scale_input_ua=1e6 * full_scale["measured"],
               full_scale_change_pct=100 * record["full_scale_input_change"],
               transimpedance_kohm=1e-3 * record["transimpedance"]["measured"],
               seconds=record["seconds"])


if __name__ == "__main__":
    main()
