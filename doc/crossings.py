"""Runs the shortest bench of each block at the crossings of the specification's ranges, outside CI,
and writes doc/crossings.md from the runs' values.csv."""

import argparse
import datetime
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from doc.results_table import TableError, read_rows, read_values, shortfall

CONFIG = Path("signoff/gonfalon_swing.toml")
LIMITS = Path("signoff/gonfalon_swing.limits.toml")
OUT = Path("build/crossings")

# The locked corners take slow with slow passives and fast with fast ones. These take the
# passives against the transistors, and the fast process at the low supply and high temperature.
CROSSINGS = {
    "ss_cold_fastpass": ("ss", 1.08, -20, "bcs"),
    "ff_low_hot_fastpass": ("ff", 1.08, 105, "bcs"),
    "ff_low_hot_slowpass": ("ff", 1.08, 105, "wcs"),
}

# shortest bench of each block: the static benches hold the core, boost amplifiers, replica loop,
# bias and servo state; settle runs the switches, drivers, phases and CMFB; startup the self-biased
# blocks; wake the power-down switches and the start-up kicks
BENCHES = ["ac", "swing", "loops", "settle", "startup", "wake"]


def corner_table(name, process, vdd, temp, passives):
    return (f'\n[[corner]]\nname = "{name}"\nprocess = "{process}"\nvdd = {vdd}\ntemp = {temp}\n'
            f'res = "{passives}"\ncap = "{passives}"\nhbt = "{passives}"\nparams = {{ vddd = {vdd} }}\n')


def write_configs(out=OUT, config=CONFIG, limits=LIMITS):
    """A copy of the limits with the crossings added, and a copy of the configuration that includes it.
    A row that names the slow cold corner alone (the swing) is also judged at the crossings."""
    out.mkdir(parents=True, exist_ok=True)
    text = limits.read_text()
    names = ", ".join(f'"{name}"' for name in CROSSINGS)
    if text.count('corners = ["ss_cold"]') != 1:
        raise TableError(f"{limits}: expected one row judged at ss_cold alone")
    text = text.replace('corners = ["ss_cold"]', f'corners = ["ss_cold", {names}]')
    text += "".join(corner_table(name, *values) for name, values in CROSSINGS.items())
    (out / limits.name).write_text(text)

    project = config.read_text()
    include = f'include = "signoff/{limits.name}"'
    if project.count(include) != 1:
        raise TableError(f"{config}: expected the line {include}")
    project = project.replace(include, f'include = "{(out / limits.name).as_posix()}"')
    copy = out / config.name
    copy.write_text(project)
    return copy


def run(copy, bench, corner, out=OUT):
    # no mismatch samples, which signoff sim would otherwise add wherever a sampled row reads the bench
    folder = out / f"{bench}_{corner}"
    done = subprocess.run(["signoff", "sim", str(copy), bench, "--corner", corner, "--samples", "0", "--out", str(folder)],
                          capture_output=True, text=True)
    (out / f"{bench}_{corner}.log").write_text(done.stdout + done.stderr)
    return folder, done


def table_lines(copy, results, root=None):
    """One line a row that a run judged, and one for each run that gave no value."""
    rows = {row["name"]: row for row in read_rows(copy, root)}
    lines = ["| bench | crossing | row | figure | limit | state | run folder |", "|---|---|---|---|---|---|---|"]
    for bench, corner, folder in results:
        values_path = folder / "spec" / "values.csv"
        values = read_values(values_path) if values_path.exists() else {}
        judged = False
        for name, entries in values.items():
            row = rows[name]
            if not row["figure"].startswith(bench + ".") or corner not in row.get("corners", [corner]):
                continue
            for where, value, netlist in entries:
                judged = True
                low, high = row.get("min"), row.get("max")
                limit = " to ".join(f"{bound:g}" for bound in (low, high) if bound is not None) or "none"
                if low is not None and high is None:
                    limit = f"at least {low:g}"
                elif high is not None and low is None:
                    limit = f"at most {high:g}"
                if low is None and high is None:
                    state = "printed"
                else:
                    state = "met" if shortfall(row, value) <= 0 else "missed"
                lines.append(f"| {bench} | {where} | {name} | {value:.4g} {row.get('unit', '')} | {limit} "
                             f"| {state} ({netlist}) | {folder.as_posix()} |")
        if not judged:
            log = folder.parent / f"{folder.name}.log"
            said = [line for line in (log.read_text().splitlines() if log.exists() else [])
                    if line.startswith(f"{bench} {corner}:")]
            reason = said[0].split(":", 1)[1].strip()[:140].replace("|", "/") if said else "no log"
            lines.append(f"| {bench} | {corner} | every row | no value | | failed: {reason} | "
                         f"{folder.as_posix()} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="simulations at once, one core each")
    parser.add_argument("--benches", nargs="+", default=BENCHES)
    parser.add_argument("--write", default="doc/crossings.md", help="the markdown file to rewrite")
    parser.add_argument("--no-run", action="store_true", help="write the table from the runs already in build/crossings")
    args = parser.parse_args(argv)
    try:
        copy = write_configs()
        jobs = [(bench, corner) for bench in args.benches for corner in CROSSINGS]
        if args.no_run:
            done = [(bench, corner, OUT / f"{bench}_{corner}") for bench, corner in jobs]
        else:
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                done = list(pool.map(lambda job: (job[0], job[1], run(copy, *job)[0]), jobs))
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True).stdout.strip() or "unknown"
        lines = table_lines(copy, done)
    except TableError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    header = [
        "# Crossings",
        "",
        "Generated by doc/crossings.py (make crossings), from the values.csv of each run; do not edit by hand.",
        f"Each figure comes from `signoff sim {copy.as_posix()} BENCH --corner CROSSING` on the schematic",
        f"(with the drawn core extracted where the configuration gives its layout), at commit {commit},",
        f"on {datetime.date.today().isoformat()}. The crossings are:",
        "",
        "| crossing | process | supply | temperature | passives |",
        "|---|---|---|---|---|",
    ]
    header += [f"| {name} | {process} | {vdd} V | {temp} C | {passives} |"
               for name, (process, vdd, temp, passives) in CROSSINGS.items()]
    Path(args.write).write_text("\n".join(header + [""] + lines) + "\n")
    failed = sum(1 for line in lines if "| missed" in line or "| failed" in line)
    print(f"crossings: {len(done)} runs, {failed} lines missed or failed, written to {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
