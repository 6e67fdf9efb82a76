#!/usr/bin/env python3
# =============================================================================
# curves.py                 datasheet curves from the benches' own output
# =============================================================================
"""Typical curves of the datasheet.

Each plot is drawn from the data file that its bench writes in its run folder
(wrdata) or from the trim search's log. Nothing is simulated here.
"""

import math
import sys
from pathlib import Path

from spice_run import RunError, parse_values
from top_level import CODES

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"


class CurveError(Exception):
    """A bench output that cannot be plotted."""


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------


def read_columns(path, names):
    """Columns of an ngspice wrdata file with vector names, as lists of floats."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise CurveError(f"{path} is empty")
    header, rows = lines[0], lines[1:]
    missing = [name for name in names if name not in header]
    if missing:
        raise CurveError(f"{path} has no column {missing[0]}")
    if len(rows) < 2:
        raise CurveError(f"{path} holds fewer than two points")
    columns = {name: [] for name in names}
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise CurveError(f"{path} line {number} has {len(row)} fields, the header {len(header)}")
        for name in names:
            try:
                value = float(row[header.index(name)])
            except ValueError:
                raise CurveError(f"{path} line {number}: {name} is not a number") from None
            if not math.isfinite(value):
                raise CurveError(f"{path} line {number}: {name} is not finite")
            columns[name].append(value)
    return columns


def read_codes(path):
    """The output at each trim code from the search log, {code: volts}."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    try:
        values = parse_values(path.read_text(), [f"code_{code}" for code in CODES])
    except RunError as error:
        raise CurveError(f"{path}: {error}") from None
    return {code: values[f"code_{code}"] for code in CODES}


# -----------------------------------------------------------------------------
# Plots
# -----------------------------------------------------------------------------


def figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(rows, 1, figsize=(5.0, 2.2 + 1.4 * rows), sharex=True, squeeze=False)
    return plt, fig, [axis for (axis,) in axes]


def finish(plt, fig, axes, source, path):
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
    fig.text(0.01, 0.005, f"drawn by tools/curves.py from {source}", fontsize=6, color="0.4")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=100)
    plt.close(fig)


def plot_step(run, path):
    data = read_columns(run / "step/tt_vdd_1.14/step.dat", ["time", "v(vout)"])
    plt, fig, (axis,) = figure()
    axis.plot([t * 1e6 for t in data["time"]], data["v(vout)"], linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Load step 0.1 to 10 mA and back, 1 us edges, 1.14 V", fontsize=9)
    finish(plt, fig, [axis], "benches/step.sp, tt", path)


def plot_psrr(run, path):
    data = read_columns(run / "psrr/tt/psrr.dat", ["frequency", "rejection"])
    plt, fig, (axis,) = figure()
    axis.semilogx(data["frequency"], data["rejection"], linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("PSRR (dB)")
    axis.set_title("Supply rejection at 5 mA", fontsize=9)
    finish(plt, fig, [axis], "benches/psrr.sp, tt", path)


def plot_loop(run, path):
    plt, fig, (gain, phase) = figure(2)
    for load, label in (("0.0001", "0.1 mA"), ("0.01", "10 mA")):
        data = read_columns(run / f"loop/tt_iload_{load}/loop.dat", ["frequency", "gain_db", "phase_deg"])
        gain.semilogx(data["frequency"], data["gain_db"], linewidth=0.8, label=label)
        phase.semilogx(data["frequency"], data["phase_deg"], linewidth=0.8, label=label)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=7)
    gain.set_title("Regulation loop gain, broken at FB", fontsize=9)
    finish(plt, fig, [gain, phase], "benches/loop.sp, tt", path)


def plot_startup(run, path):
    data = read_columns(run / "startup/tt_vdd_1.2/startup.dat", ["time", "v(vin)", "v(vout)", "iin"])
    plt, fig, (volts, current) = figure(2)
    time_us = [t * 1e6 for t in data["time"]]
    volts.plot(time_us, data["v(vin)"], linewidth=0.8, label="VIN")
    volts.plot(time_us, data["v(vout)"], linewidth=0.8, label="VOUT")
    current.plot(time_us, [i * 1e3 for i in data["iin"]], linewidth=0.8)
    volts.set_ylabel("V")
    volts.legend(fontsize=7)
    current.set_ylabel("input current (mA)")
    current.set_xlabel("time (us)")
    volts.set_title("Start-up, VIN 0 to 1.2 V in 10 us, 85 Ohm load", fontsize=9)
    finish(plt, fig, [volts, current], "benches/startup.sp, tt", path)


def plot_trim(run, path):
    volts = read_codes(run / "trim/tt/trim.log")
    plt, fig, (axis,) = figure()
    axis.plot(list(volts), list(volts.values()), marker="o", linewidth=0.8)
    axis.axhline(0.85, color="0.5", linewidth=0.5)
    axis.set_xlabel("trim code")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Output against trim code, 1.2 V, 27 C, 5 mA", fontsize=9)
    finish(plt, fig, [axis], "benches/trim.py search, tt", path)


def plot_knee(run, path):
    data = read_columns(run / "knee/tt/knee.dat", ["load_ma", "v(vout)"])
    # The bench's ramp is a current sink, which drives VOUT below ground past
    # the limit, so the curve stops where the output reaches 0 V.
    points = [(load, vout) for load, vout in zip(data["load_ma"], data["v(vout)"]) if load >= 5 and vout >= 0]
    if len(points) < 2:
        raise CurveError("the knee ramp holds fewer than two points above 5 mA and 0 V")
    plt, fig, (axis,) = figure()
    axis.plot([load for load, _ in points], [vout for _, vout in points], linewidth=0.8)
    axis.set_xlabel("load current (mA)")
    axis.set_ylabel("VOUT (V)")
    axis.set_title("Output against load into the current limit", fontsize=9)
    finish(plt, fig, [axis], "benches/knee.sp, tt", path)


PLOTS = {
    "step": plot_step,
    "psrr": plot_psrr,
    "loop": plot_loop,
    "startup": plot_startup,
    "trim": plot_trim,
    "knee": plot_knee,
}


def main(argv):
    if len(argv) != 2:
        print("usage: curves.py OUTPUT_FOLDER", file=sys.stderr)
        return 2
    output = Path(argv[1])
    output.mkdir(parents=True, exist_ok=True)
    try:
        for name, plot in PLOTS.items():
            plot(RUNS / f"maglo.sim.{name}" / "spec", output / f"{name}.png")
    except CurveError as error:
        print(f"curves.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
