"""Generated tables of the datasheet, filled from a sign-off run's values.csv and a noise run."""

import argparse
import re
import sys
import tomllib
from pathlib import Path

from doc.results_table import TableError, limit_text, read_rows, read_values

SECTIONS = ("corners", "mismatch", "model", "noise", "power", "powerdown")
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
NOISE = (("input_density_nv", "input-referred density at 10 MHz", "nV/rtHz"),
         ("band_mhz", "band edge, pi/2 beta UGF", "MHz"),
         ("integrated_uv", "OTA noise over the band, at its input", "uV rms"),
         ("ota_output_uv", "OTA noise at the stage output", "uV rms"),
         ("ktc_uv", "sampled kT/C at the stage output", "uV rms"),
         ("total_uv", "total at the stage output", "uV rms"),
         ("total_input_uv", "total referred to the stage input", "uV rms"))
PARAMETERS = (("gain_db", "DC gain", "dB"),
              ("gm_ms", "transconductance", "mS"),
              ("itail_ua", "tail current, the slew limit", "uA"),
              ("dominant_pole_khz", "dominant pole", "kHz"),
              ("nondominant_pole_mhz", "non-dominant pole", "MHz"),
              ("doublet_zero_mhz", "gain-boost doublet, zero", "MHz"),
              ("doublet_pole_mhz", "gain-boost doublet, pole", "MHz"),
              ("vknee_v", "compression knee, differential output", "V"),
              ("knee_order", "compression order", ""),
              ("vos_mv", "input offset at code 32", "mV"),
              ("trim_step_mv", "trim step", "mV"),
              ("cin_ff", "input capacitance", "fF"),
              ("cout_ff", "output capacitance", "fF"),
              ("ugf_transistor_mhz", "UGF with the stage load, transistors", "MHz"),
              ("ugf_model_mhz", "UGF with the stage load, model", "MHz"),
              ("settle_transistor_ns", "0.1 % settling, transistors", "ns"),
              ("settle_model_ns", "0.1 % settling, model", "ns"),
              ("thd_db", "THD, 1 Vpp out, 32 conversions, 7 cycles", "dB"),
              ("ipd_ua", "supply current in power-down", "uA"),
              ("tau_wake_us", "wake-up time constant", "us"),
              ("model_wake_us", "wake-up from power-down, model", "us"))
# figures that a bench prints at some corners only, with those corners
PARTIAL = {"model_wake_us": ("tt",)}
POWER = (("supply_core_ua", "gs_core, the tail and the replica pair", "uA"),
         ("supply_boost_n_ua", "gs_boost_n", "uA"),
         ("supply_boost_p_ua", "gs_boost_p", "uA"),
         ("supply_replica_ua", "gs_replica_amp", "uA"),
         ("supply_servo_ua", "gs_cm_servo", "uA"),
         ("supply_bias_ua", "gs_bias", "uA"),
         ("supply_ua", "total from vdda", "uA"))
POWER_DOWN_BENCHES = ("wake", "recover", "pd_current")


def markers(name):
    return f"<!-- generated: {name} begin -->", f"<!-- generated: {name} end -->"


def read_corners(config_path, root):
    """Corner names in the order of the configuration and its includes."""
    config = tomllib.loads(Path(config_path).read_text())
    corners = []
    if config.get("include"):
        corners += read_corners(Path(root) / config["include"], root)
    return corners + [corner["name"] for corner in config.get("corner", [])]


def split_where(where):
    corner, _, sample = where.partition(" sample ")
    return corner, sample


def number(value):
    return f"{value:.4g}"


def limit_of(row):
    text = limit_text(row)
    return text if text == "none" or not row.get("unit") else f"{text} {row['unit']}"


def corners_table(rows, values, corners):
    lines = ["| row | limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for row in rows:
        entries = values.get(row["name"], [])
        if row["figure"].startswith("model.") or any(split_where(where)[1] for where, _, _ in entries):
            continue
        if row["figure"].split(".")[0] in POWER_DOWN_BENCHES:
            continue
        if row.get("min") is None and row.get("max") is None:
            continue
        at = {where: value for where, value, _ in entries}
        stray = sorted(set(at) - set(corners))
        if stray:
            raise TableError(f"row {row['name']} has a value at {stray[0]}, which is not a corner")
        binds = row.get("corners", corners)
        cells = [number(at[corner]) if corner in at else "no value" if corner in binds else "" for corner in corners]
        lines.append(f"| {row['name']} | {limit_of(row)} | " + " | ".join(cells) + " |")
    return lines


def mismatch_table(rows, values):
    lines = ["| row | limit | samples | lowest | highest | worst at |", "|---|---|---|---|---|---|"]
    for row in rows:
        entries = [entry for entry in values.get(row["name"], []) if split_where(entry[0])[1]]
        if not entries:
            continue
        low = min(entries, key=lambda entry: entry[1])
        high = max(entries, key=lambda entry: entry[1])
        if row.get("min") is not None and row.get("max") is not None:
            worst = max(entries, key=lambda entry: max(row["min"] - entry[1], entry[1] - row["max"]))
        elif row.get("max") is not None:
            worst = high
        else:
            worst = low
        lines.append(f"| {row['name']} | {limit_of(row)} | {len(entries)} | {number(low[1])} | {number(high[1])} "
                     f"| {worst[0]} |")
    return lines


def model_table(rows, values, corners):
    model_rows = [row for row in rows if row["figure"].startswith("model.")]
    if not any(values.get(row["name"]) for row in model_rows):
        return ["The run has no figure of the model bench."]
    lines = ["| row | figure | unit | " + " | ".join(corners) + " |", "|---|---|---|" + "---|" * len(corners)]
    for row in model_rows:
        at = {where: value for where, value, _ in values.get(row["name"], [])}
        cells = [number(at[corner]) if corner in at else "" for corner in corners]
        lines.append(f"| {row['name']} | {row['figure']} | {row.get('unit', '')} | " + " | ".join(cells) + " |")
    return lines


def powerdown_table(rows, values, corners):
    """Rows of the power-down benches at each corner, those that only print as well."""
    lines = ["| row | limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for row in rows:
        if row["figure"].split(".")[0] not in POWER_DOWN_BENCHES or row.get("samples"):
            continue
        at = {where: value for where, value, _ in values.get(row["name"], []) if not split_where(where)[1]}
        stray = sorted(set(at) - set(corners))
        if stray:
            raise TableError(f"row {row['name']} has a value at {stray[0]}, which is not a corner")
        binds = row.get("corners", corners)
        cells = [number(at[corner]) if corner in at else "no value" if corner in binds else "" for corner in corners]
        lines.append(f"| {row['name']} | {limit_of(row)} | " + " | ".join(cells) + " |")
    if len(lines) == 2:
        raise TableError("the configuration has no row of the power-down benches")
    return lines


def read_log_figures(path):
    """The 'name = number' lines that a deck echoes into its run.log."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such run log")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise TableError(f"{path}: {line.strip()!r} is not a number") from None
    return figures


def bench_log_table(folder, bench, log, heading, entries, corners):
    """One row for each (figure, words, unit) of entries, read from a bench's log at each corner."""
    base = Path(folder) / "spec" / bench
    found = [corner for corner in corners if (base / corner / log).is_file()]
    if not found:
        raise TableError(f"{base}: no run of the {bench} bench")
    figures = {corner: read_log_figures(base / corner / log) for corner in found}
    lines = [f"| {heading} | unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for name, words, unit in entries:
        printed_at = PARTIAL.get(name, corners)
        missing = [corner for corner in found if corner in printed_at and name not in figures[corner]]
        if missing:
            raise TableError(f"the {bench} run at {missing[0]} printed no {name}")
        cells = [number(figures[corner][name]) if corner in figures and name in figures[corner]
                 else "no run" if corner not in figures else "not run" for corner in corners]
        lines.append(f"| {words} | {unit} | " + " | ".join(cells) + " |")
    return lines


def parameter_table(run_folder, corners):
    """The model bench's extracted parameters, from its command log at each corner."""
    return bench_log_table(run_folder, "model", "command.log", "parameter", PARAMETERS, corners)


def power_table(run_folder):
    """Supply current of each block at tt, from the ac bench's log."""
    return bench_log_table(run_folder, "ac", "run.log", "block", POWER, ["tt"])


def noise_table(noise_folder, corners):
    return bench_log_table(noise_folder, "noise", "run.log", "figure", NOISE, corners)


def fill(text, name, body, source):
    begin, end = markers(name)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"the datasheet must hold exactly one {name} section")
    block = [begin, f"Generated by doc/datasheet_tables.py from {source}; do not edit by hand.", "", *body, end]
    return text[:text.index(begin)] + "\n".join(block) + text[text.index(end) + len(end):]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m doc.datasheet_tables", description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the sign-off run")
    parser.add_argument("--run", required=True, help="the sign-off run as the datasheet names it")
    parser.add_argument("--noise", help="folder of a signoff sim of the noise bench")
    parser.add_argument("--noise-run", help="that noise run as the datasheet names it")
    parser.add_argument("--model", help="folder of the sign-off run, for the model bench's parameters")
    parser.add_argument("--power", help="folder of the sign-off run, for the ac bench's supply currents at tt")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--config", default="signoff/gonfalon_swing.toml")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    if bool(args.noise) != bool(args.noise_run):
        parser.error("--noise and --noise-run go together")

    try:
        rows = read_rows(args.config, args.root)
        corners = read_corners(args.config, args.root)
        values = read_values(args.values)
        path = Path(args.datasheet)
        text = path.read_text()
        text = fill(text, "corners", corners_table(rows, values, corners), args.run)
        text = fill(text, "mismatch", mismatch_table(rows, values), args.run)
        model = model_table(rows, values, corners)
        if args.model:
            model += ["", *parameter_table(args.model, corners)]
        text = fill(text, "model", model, args.run)
        text = fill(text, "powerdown", powerdown_table(rows, values, corners), args.run)
        if args.power:
            text = fill(text, "power", power_table(args.power), args.run)
        if args.noise:
            text = fill(text, "noise", noise_table(args.noise, corners), args.noise_run)
        path.write_text(text)
    except (OSError, tomllib.TOMLDecodeError, TableError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
