"""Plots of the datasheet, drawn from the run folders of one sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

from doc.results_table import TableError, read_rows, read_values
from measure import MeasureError, crossings, half_level, read_wrdata
from measure.settle import settle_time
from measure.startup import samples, startup
from measure.swing import read_sweep, swing

matplotlib.use("Agg")
import matplotlib.pyplot as plt

PLOTS = ("open_loop", "settling", "swing", "mismatch", "startup", "noise")
WHERE = re.compile(r"^(\w+?)(?: sample (\d+))?$")
SIZE = (6.4, 4.0)
DPI = 90


class PlotError(Exception):
    pass


def split_where(where):
    """'ss_hot sample 3' -> ('ss_hot', 3), 'tt' -> ('tt', None)."""
    match = WHERE.match(where)
    if not match:
        raise PlotError(f"{where!r} is not a corner, with or without a sample")
    return match.group(1), int(match.group(2)) if match.group(2) else None


def figures(values, row):
    entries = values.get(row)
    if not entries:
        raise PlotError(f"the run has no value of row {row}")
    return [(*split_where(where), value) for where, value, _ in entries]


def worst_corner(values, row, lowest):
    """The corner of the lowest (or highest) value of a row that has one value a corner."""
    entries = figures(values, row)
    if any(sample is not None for _, sample, _ in entries):
        raise PlotError(f"row {row} has mismatch samples, so no corner is its worst")
    pick = min if lowest else max
    return pick(entries, key=lambda entry: entry[2])[0]


def limits(rows, name):
    for row in rows:
        if row["name"] == name:
            return row.get("min"), row.get("max")
    raise PlotError(f"no row {name} in the configuration")


def bench_file(run, bench, corner, name):
    path = Path(run) / "spec" / bench / corner / name
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so the {bench} bench at {corner} wrote none in this run")
    return path


def settling_view(time, vod, ph2):
    """Time from the last ph2 rise, the error against the final value, the band and the settling time."""
    settle, final = settle_time(time, vod, ph2)
    start = crossings(time, ph2, half_level(ph2, "ph2"), rising=True)[-1]
    after = time >= start
    return time[after] - start, vod[after] - final, 1e-3 * abs(final), settle


def open_loop(run, values, rows):
    corners = ["tt", worst_corner(values, "ugf", lowest=True)]
    fig, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner in dict.fromkeys(corners):
        frequency, (gain_db, phase_deg) = read_wrdata(bench_file(run, "ac", corner, "ac.txt"), 2)
        gain_axis.semilogx(frequency, gain_db, label=corner)
        phase_axis.semilogx(frequency, phase_deg, label=corner)
    gain_axis.axhline(0, color="gray", linewidth=0.5)
    gain_axis.set_ylabel("gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend(title="corner")
    return fig, "Open-loop differential gain with the stage load"


def settling(run, values, rows):
    corners = ["tt", worst_corner(values, "settling", lowest=False)]
    _, limit = limits(rows, "settling")
    fig, axis = plt.subplots(figsize=SIZE)
    band = None
    for corner in dict.fromkeys(corners):
        time, (vod, ph2) = read_wrdata(bench_file(run, "settle", corner, "settle.txt"), 2)
        try:
            since, error, band, settle = settling_view(time, vod, ph2)
        except MeasureError as failure:
            raise PlotError(f"settle at {corner}: {failure}") from None
        line, = axis.plot(1e9 * since, 1e3 * error, label=f"{corner}, {1e9 * settle:.1f} ns")
        axis.axvline(1e9 * settle, color=line.get_color(), linestyle=":")
        axis.axhline(1e3 * band, color=line.get_color(), linestyle="--", linewidth=0.8)
        axis.axhline(-1e3 * band, color=line.get_color(), linestyle="--", linewidth=0.8)
    axis.axvline(limit, color="red", linewidth=0.8, label=f"limit {limit:g} ns")
    axis.set_xlim(0, 2 * limit)
    axis.set_ylim(-8e3 * band, 8e3 * band)
    axis.set_xlabel("time after ph2 rises (ns)")
    axis.set_ylabel("output less final value (mV)")
    axis.legend()
    return fig, "Settling of the -0.125 to +0.125 V step, 0.1 % band dashed"


def swing_plot(run, values, rows):
    vod, gain_db, cm = read_sweep(bench_file(run, "swing", "ss_cold", "swing.txt"))
    try:
        low, high, _ = swing(vod, gain_db, cm)
    except MeasureError as failure:
        raise PlotError(f"swing at ss_cold: {failure}") from None
    order = np.argsort(vod)
    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(vod[order], gain_db[order])
    axis.axhline(60, color="red", linewidth=0.8, label="60 dB")
    for edge in (low, high):
        axis.axvline(edge, color="gray", linestyle=":")
    axis.set_xlabel("differential output (V)")
    axis.set_ylabel("incremental gain (dB)")
    axis.legend(title=f"{high - low:.3f} Vpp at ss_cold")
    return fig, "Incremental gain over the output swing"


def mismatch(run, values, rows):
    fig, (cmrr_axis, offset_axis) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.4, SIZE[1]))
    for row, marker in (("cmrr", "o"), ("cmrr_dc", "x")):
        entries = figures(values, row)
        corners = list(dict.fromkeys(corner for corner, _, _ in entries))
        for corner, sample, value in entries:
            cmrr_axis.plot(sample + 0.1 * corners.index(corner), value, marker, color=f"C{corners.index(corner)}")
        low, _ = limits(rows, row)
        cmrr_axis.axhline(low, linestyle="--" if row == "cmrr" else ":", color="red", linewidth=0.8)
    cmrr_axis.set_xlabel("sample (o: 1 MHz, x: DC)")
    cmrr_axis.set_ylabel("CMRR (dB)")
    for index, corner in enumerate(corners):
        cmrr_axis.plot([], [], "s", color=f"C{index}", label=corner)
    cmrr_axis.legend(fontsize="small")

    for row, marker in (("offset_raw", "v"), ("offset_trimmed", "o"), ("offset_held", ".")):
        entries = figures(values, row)
        offset_axis.plot([sample for _, sample, _ in entries], [value for _, _, value in entries], marker,
                         label=row.replace("_", " "))
    for row in ("offset_trimmed", "offset_held"):
        for bound in limits(rows, row):
            offset_axis.axhline(bound, color="red", linestyle="--" if row == "offset_trimmed" else ":",
                                linewidth=0.8)
    offset_axis.set_xlabel("sample")
    offset_axis.set_ylabel("input offset (mV)")
    offset_axis.legend(fontsize="small")
    return fig, "CMRR and input offset over the mismatch samples"


def startup_plot(run, values, rows):
    corners = ["tt", worst_corner(values, "startup", lowest=False)]
    fig, (cm_axis, tail_axis) = plt.subplots(2, 1, sharex=True, figsize=SIZE)
    for corner in dict.fromkeys(corners):
        time, (cm, tail, ph2) = read_wrdata(bench_file(run, "startup", corner, "startup.txt"), 3)
        try:
            instant, _, _ = startup(*samples(time, cm, tail, ph2))
        except MeasureError as failure:
            raise PlotError(f"startup at {corner}: {failure}") from None
        line, = cm_axis.plot(1e6 * time, cm, label=f"{corner}, {1e6 * instant:.2f} us")
        tail_axis.plot(1e6 * time, 1e6 * tail, color=line.get_color())
        for axis in (cm_axis, tail_axis):
            axis.axvline(1e6 * instant, color=line.get_color(), linestyle=":")
    cm_axis.axhspan(0.59, 0.61, color="gray", alpha=0.3)
    cm_axis.set_ylim(0, 1.0)
    cm_axis.set_ylabel("output CM (V)")
    tail_axis.set_ylabel("tail (uA)")
    tail_axis.set_xlabel("time from the start of the supply ramp (us)")
    cm_axis.legend()
    return fig, "Start-up after a 1 us supply ramp"


def noise_plot(run, values, rows):
    frequency, (density,) = read_wrdata(bench_file(run, "noise", "tt", "noise.txt"), 1)
    fig, axis = plt.subplots(figsize=SIZE)
    axis.loglog(frequency, 1e9 * density)
    axis.axvline(frequency[-1], color="gray", linestyle=":", label=f"band edge {frequency[-1] / 1e6:.0f} MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.legend()
    return fig, "Input-referred noise density of the OTA in the amplify phase at tt (.noise)"


DRAW = {"open_loop": open_loop, "settling": settling, "swing": swing_plot, "mismatch": mismatch,
        "startup": startup_plot, "noise": noise_plot}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m doc.plots", description=__doc__)
    parser.add_argument("folder", help="the run's folder, such as build/signoff/gonfalon_swing")
    parser.add_argument("--run", required=True, help="the run as the datasheet names it, printed on every plot")
    parser.add_argument("--config", default="signoff/gonfalon_swing.toml")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=PLOTS)
    args = parser.parse_args(argv)

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    failed = 0
    try:
        rows = read_rows(args.config)
        values = read_values(Path(args.folder) / "spec" / "values.csv")
    except TableError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1

    for name in args.only:
        try:
            fig, title = DRAW[name](args.folder, values, rows)
        except (PlotError, MeasureError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        fig.suptitle(f"{title}\n{args.run}", fontsize="small")
        fig.tight_layout()
        path = out / f"{name}.png"
        fig.savefig(path, dpi=DPI, metadata={"Title": title, "Description": args.run})
        plt.close(fig)
        print(f"wrote {path} ({path.stat().st_size // 1024} kB)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
