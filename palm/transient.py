import numpy as np

from palm import bench, spice

CLOCK = 32e6


def clock_and_control(s, enable_at=100e-9, range_5m=None, gm_code=16, q_code=16, enable=True):
    """Clock, reset, enable and code pins with real edges through real source impedances."""
    period = 1 / CLOCK
    range_5m = s.range_5m if range_5m is None else range_5m
    lines = [
        f"vclk clk_s 0 pulse(0 {s.vddd} {period / 2:g} 1n 1n {period / 2 - 1e-9:g} {period:g})",
        "rclk clk_s clk 50",
        f"vrst_n rst_n_s 0 pwl(0 0 20n 0 21n {s.vddd})",
        "rrst_n rst_n_s rst_n 1k",
    ]
    if enable:
        lines.append(f"ven en_s 0 pwl(0 0 {enable_at:g} 0 {enable_at + 1e-9:g} {s.vddd})")
    else:
        lines.append("ven en_s 0 0")
    lines += ["ren en_s en 1k",
              f"vrange range_s 0 {s.vddd if range_5m else 0}", "rrange range_s range_5m 1k",
              bench.code_sources("gi", gm_code, s.vddd),
              bench.code_sources("qi", q_code, s.vddd)]
    return "\n".join(lines)


def channel(s):
    # every channel run starts with enable low, where the rails sit at vss and the open strings
    # hold both taps at vref; ff_hot's operating point fails without this start
    return "\n".join([
        "xdut inp inn outp outn vddh vddd 0 vref clk rst_n en range_5m",
        "+ gi0 gi1 gi2 gi3 gi4 qi0 qi1 qi2 qi3 qi4 ready palm_channel",
        f"+ vvp=\"{bench.vvp()}\" vddd_level={s.vddd}",
        bench.load(),
        f".nodeset v(xdut.xcore.vdd)=0 v(xdut.xcore.vddq)=0 v(xdut.xcore.tap_gm)={bench.VREF} "
        f"v(xdut.xcore.tap_q)={bench.VREF}",
    ])


def tones(*pairs):
    """Sum of sines as the Norton current, (frequency, peak amplitude) pairs."""
    terms = " + ".join(f"{amplitude:g}*sin(6.283185307179586*{frequency:g}*time)"
                       for frequency, amplitude in pairs)
    return "\n".join([
        f"bin inn inp i = {terms}",
        f"rsource_p inp source_mid {bench.NORTON:g}",
        f"rsource_n inn source_mid {bench.NORTON:g}",
    ])


def record(s, name, body, stop, step, start=0.0, probes=("v(outp)-v(outn)",), timeout=7200):
    """Run a transient and return time and the probed signals on a uniform grid."""
    data = s.folder / f"{name}.txt"
    expressions = " ".join(f"({probe})" for probe in probes)
    deck = "\n".join([
        f"* {name}",
        s.includes(),
        bench.AC_OPTIONS,
        body,
        ".control",
        f"tran {step:g} {stop:g} {start:g} {step:g}",
        f"linearize",
        f"wrdata {data} {expressions}",
        ".endc",
        ".end", ""])
    values = s.run(deck, name, timeout=timeout)
    table = np.loadtxt(data)
    if table.ndim != 2 or len(table) < 10:
        raise spice.SimulationError(f"{name}: no transient data")
    time = table[:, 0]
    signals = [table[:, 2 * index + 1] for index in range(len(probes))]
    return time, signals, values
