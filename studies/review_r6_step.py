#!/usr/bin/env python3
"""A one-step gm_code change at code 0, ss_cold: the vdd rail must move without ringing."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from palm import bench, transient  # noqa: E402

STEP_AT = 1.0e-6
RECORD = 2.5e-6


def main():
    s = bench.setup("review_r6", "ss_cold")
    bench.operating_point(s, 0, 0)
    body = bench.core_static(s, 0, 0).replace(
        "vg0 gs0 0 0.0", f"vg0 gs0 0 pwl(0 0 {STEP_AT:g} 0 {STEP_AT + 2e-9:g} {s.vddd})")
    body += "\n" + bench.start_point(s, 0, 0)
    time, (rail,), _ = transient.record(s, "r6_step", body, RECORD, 1e-9, probes=("v(xdut.vdd)",))
    before = float(np.mean(rail[(time > STEP_AT - 0.2e-6) & (time < STEP_AT)]))
    after = float(np.mean(rail[time > RECORD - 0.3e-6]))
    step = after - before
    moving = rail[time > STEP_AT]
    overshoot = float(moving.max() - after) / step
    undershoot = float(after - moving[len(moving) // 4:].min()) / step
    text = (f"vdd rail at ss_cold, gm_code 0 to 1 at {STEP_AT * 1e6:.1f} us: {before:.4f} V to "
            f"{after:.4f} V (step {1e3 * step:.2f} mV), overshoot {100 * overshoot:.1f}% of the step, "
            f"dip after the first quarter {100 * undershoot:.1f}% of the step")
    print(text)
    Path("runs/review/r6_code_step.md").write_text(text + "\n")


if __name__ == "__main__":
    main()
