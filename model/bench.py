"""Model bench: extracts the OTA model at the corner, then runs the stage with it and with the transistors."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, read_wrdata
from measure.command import BenchError, environment, write_spiceinit
from measure.settle import settle_time
from measure.wake import stretches, wake_times
from model.extract import ExtractError, fit_compression, fit_open_loop, read_columns, read_figures
from model.thd import amplitude, end_of_amplify, thd_db

ROOT = Path(__file__).resolve().parent.parent
MODEL_OSDI = ROOT / "build" / "model" / "gs_ota.osdi"

PORTS = ("vdda vddd vss inp inn outp outn vcm vcmi ibias trim0 trim1 trim2 trim3 trim4 trim5 "
         "ph1_in ph1e_in ph2_in ph1 ph1_n ph1e ph1e_n ph2 ph2_n pd_in servo_hold_in")

# THD record: 7 cycles in 32 conversions (rectangular window), after one conversion from reset
THD_CONVERSIONS = 32
THD_CYCLES = 7
THD_SKIP = 1

INCLUDE = re.compile(r"""^(\s*\.(?:include|inc|lib)\s+)(["']?)([^\s"']+)\2(.*)$""", re.IGNORECASE)
FAILURE = re.compile(r"\berror\b|aborted|timestep too small", re.IGNORECASE)
EXTRACT_FIGURES = ("op_out_diff_v", "op_gm_s", "op_cgg_f", "op_tail_a", "op_vcmi_v", "op_ibias_v", "op_idda_a",
                   "dc_vcmi_drop_v", "op_out_diff_40_v")
VCMI_LOAD = 10e-6
TRIM_CODES = (32, 40)

# The power-down parameters are not extracted here. They are fitted to the transistors' wake
# bench at each corner and kept in this table.
POWER_DOWN_TABLE = ROOT / "model" / "power_down_by_corner.csv"
POWER_DOWN_COLUMNS = ("corner", "tau_wake_us", "ipd_ua")
PD_CURRENT_SPAN = 10e-9

# The model wakes in 0.5 to 0.65 tau_wake. A record that stops too soon after that reads its
# settled error too early and the wake-up early with it, so the record must run on for half a
# tau_wake and four conversions past the wake-up.
WAKE_FALL = 20e-9
# The model's wake record runs for up to 5.7 us at ss_hot, so it runs at tt alone to keep the
# sign-off within its CPU time. The other corners' tau_wake come from the same fit.
WAKE_CORNERS = ("tt",)
WAKE_RECORD_TAUS = 1.5
WAKE_RECORD_MARGIN = 0.3e-6
WAKE_TAIL_TAUS = 0.5
WAKE_TAIL = 4 * 62.5e-9


def read_body(path, drop=()):
    """Deck lines without title and .end, relative includes made absolute, lines matching `drop` left out."""
    path = (ROOT / path).resolve()
    if not path.is_file():
        raise BenchError(f"{path}: no such deck")
    lines = path.read_text().splitlines()[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if lines and lines[-1].strip().lower() == ".end":
        lines.pop()

    body = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and not match.group(1).strip().lower().startswith(".lib"):
            target = (path.parent / match.group(3)).resolve()
            if target in drop:
                continue
            line = f"{match.group(1)}{target}{match.group(4)}"
        body.append(line)
    return body


def model_wrapper(parameters):
    """gs_analog as the model, so that the IP's top level and the fixtures take it unchanged."""
    values = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return [f".subckt gs_analog {PORTS}",
            f"xmodel {PORTS} gs_analog_model",
            f"+ {values}",
            ".ends gs_analog"]


class Bench:
    def __init__(self):
        self.directory = Path(environment("SIGNOFF_DIR")).resolve()
        self.header = Path(environment("SIGNOFF_HEADER")).resolve()
        self.netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        self.corner = environment("SIGNOFF_CORNER")
        for path in (self.directory, self.header, self.netlist, MODEL_OSDI):
            if not path.exists():
                raise BenchError(f"{path}: does not exist (make model builds the OSDI)")
        self.cpu = {}

        write_spiceinit(self.directory, self.header, [MODEL_OSDI])

        # the top level names the compiled phase generator by $ROOT
        top = (ROOT / "ip" / "gonfalon_swing.sp").read_text().replace("$ROOT", str(ROOT))
        self.top = self.directory / "gonfalon_swing.sp"
        self.top.write_text(top)

    def run(self, name, title, lines):
        deck = self.directory / f"{name}.sp"
        text = [f"* {title}", f".include {self.header}", f".include {self.netlist}"] + lines + [".end"]
        deck.write_text("\n".join(text) + "\n")
        children = os.times()
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.directory, stdin=subprocess.DEVNULL,
                                  capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"cannot start ngspice: {error}") from None
        after = os.times()
        self.cpu[name] = (after.children_user + after.children_system
                          - children.children_user - children.children_system)
        output = done.stdout + done.stderr
        (self.directory / f"{name}.log").write_text(output)
        if done.returncode != 0:
            raise BenchError(f"{deck.name}: ngspice exited with {done.returncode}")
        for line in output.splitlines():
            if FAILURE.search(line):
                raise BenchError(f"{deck.name}: ngspice reports: {line.strip()}")
        return output

    def model_lines(self, parameters):
        return [f".include {self.top}", f".include {ROOT / 'model' / 'gs_analog_model.sp'}"] + model_wrapper(parameters)

    def file(self, name):
        return self.directory / name


def open_loop(bench, name):
    freq, real, imaginary = read_columns(bench.file(name), 3)
    return freq, real + 1j * imaginary


def unity_frequency(freq, gain):
    magnitude = np.abs(gain)
    under = np.flatnonzero(magnitude < 1)
    if not under.size or under[0] == 0:
        raise BenchError("the open-loop gain does not cross unity inside the sweep")
    index = under[0]
    fraction = math.log(magnitude[index - 1]) / (math.log(magnitude[index - 1]) - math.log(magnitude[index]))
    return math.exp(math.log(freq[index - 1]) + fraction * (math.log(freq[index]) - math.log(freq[index - 1])))


def extract(bench, power_down):
    output = bench.run("model_extract", "gonfalon_swing model extraction, transistors",
                       read_body("model/extract.sp"))
    op = read_figures(output, EXTRACT_FIGURES)
    freq, gain = open_loop(bench, "model_open_loop.txt")
    fit = fit_open_loop(freq, gain)
    vod, gain_db = read_columns(bench.file("model_swing.txt"), 2)
    vknee, order = fit_compression(vod, gain_db, fit["gain_db"])

    # The doublet is the pole nearer its zero, the other one the non-dominant pole.
    poles = sorted((fit["f2_hz"], fit["fp_hz"]), key=lambda pole: abs(math.log(pole / fit["fz_hz"])))
    gm = op["op_gm_s"]
    parameters = {
        "gain_db": fit["gain_db"], "gm": gm, "fp2": poles[1], "fdoublet_pole": poles[0],
        "fdoublet_zero": fit["fz_hz"], "itail": op["op_tail_a"], "vknee": vknee, "knee_order": max(order, 1.0),
        "vos": -op["op_out_diff_v"], "trim_center": TRIM_CODES[0],
        "trim_step": -(op["op_out_diff_40_v"] - op["op_out_diff_v"]) / (TRIM_CODES[1] - TRIM_CODES[0]),
        "cin": op["op_cgg_f"], "cout": 0.0, "vcmi_level": op["op_vcmi_v"],
        "rvcmi": op["dc_vcmi_drop_v"] / VCMI_LOAD, "vibias": op["op_ibias_v"], "rcm": 10.0,
        "idda": op["op_idda_a"], **power_down,
    }
    if order < 1.0:
        raise BenchError(f"gain compression of order {order:.3g} is softer than the model takes (1)")
    for name in ("gm", "itail", "cin", "rvcmi", "vibias", "vcmi_level"):
        if parameters[name] <= 0:
            raise BenchError(f"extracted {name} = {parameters[name]:.4g} is not positive")

    # own output capacitance: the transistors' total less the stage load that the model sees
    load_output = bench.run("model_load", "gonfalon_swing model, stage load alone",
                            bench.model_lines(parameters) + read_body("model/fixture_ac.sp"))
    read_figures(load_output, ("op_out_diff_v",))
    load_fit = fit_open_loop(*open_loop(bench, "model_load.txt"))
    total = gm / (10 ** (fit["gain_db"] / 20) * 2 * math.pi * fit["f1_hz"])
    external = gm / (10 ** (load_fit["gain_db"] / 20) * 2 * math.pi * load_fit["f1_hz"])
    if total < 0.95 * external:
        raise BenchError(f"the transistors' output capacitance {total * 1e15:.1f} fF is under the stage load "
                         f"{external * 1e15:.1f} fF")
    parameters["cout"] = max(total - external, 0.0)

    # the model's open loop against the transistors'
    check_output = bench.run("model_check", "gonfalon_swing model, open loop with the stage load",
                             bench.model_lines(parameters) + read_body("model/fixture_ac.sp"))
    read_figures(check_output, ("op_out_diff_v",))
    model_freq, model_gain = open_loop(bench, "model_load.txt")
    ugf_transistor = unity_frequency(freq, gain)
    ugf_model = unity_frequency(model_freq, model_gain)

    figures = {
        "gain_db": parameters["gain_db"], "gm_ms": gm * 1e3, "itail_ua": parameters["itail"] * 1e6,
        "dominant_pole_khz": fit["f1_hz"] / 1e3, "gbw_mhz": fit["gbw_hz"] / 1e6,
        "nondominant_pole_mhz": parameters["fp2"] / 1e6, "doublet_zero_mhz": parameters["fdoublet_zero"] / 1e6,
        "doublet_pole_mhz": parameters["fdoublet_pole"] / 1e6, "fit_rms_error": fit["rms_error"],
        "vknee_v": vknee, "knee_order": order, "vos_mv": parameters["vos"] * 1e3,
        "trim_step_mv": parameters["trim_step"] * 1e3, "cin_ff": parameters["cin"] * 1e15,
        "cout_ff": parameters["cout"] * 1e15, "stage_load_ff": external * 1e15,
        "vcmi_v": parameters["vcmi_level"], "rvcmi_kohm": parameters["rvcmi"] / 1e3,
        "idda_ua": parameters["idda"] * 1e6, "ugf_transistor_mhz": ugf_transistor / 1e6,
        "ugf_model_mhz": ugf_model / 1e6, "ugf_error_pct": 100 * (ugf_model / ugf_transistor - 1),
    }
    return parameters, figures


def settling(bench, parameters):
    settle_deck = ROOT / "benches" / "settle.sp"
    gs_analog = (ROOT / "ip" / "gs_analog.sp").resolve()
    top = (ROOT / "ip" / "gonfalon_swing.sp").resolve()
    # The static start closes the transistors' servo and CMFB nodes, which the model has not.
    static_start = (ROOT / "benches" / "fixtures" / "static_start.sp").resolve()

    bench.run("model_settle", "gonfalon_swing settle, model",
              bench.model_lines(parameters) + read_body(settle_deck, drop=(gs_analog, top, static_start)))
    try:
        t_model, final_model = settle_time(*_settle_record(bench, "model"))
    except MeasureError as error:
        raise BenchError(f"model settle: {error}") from None

    bench.run("transistor_settle", "gonfalon_swing settle, transistors",
              [f".include {bench.top}"] + read_body(settle_deck, drop=(top,)))
    try:
        t_transistor, final_transistor = settle_time(*_settle_record(bench, "transistor"))
    except MeasureError as error:
        raise BenchError(f"transistor settle: {error}") from None

    signed = 100 * (t_model - t_transistor) / t_transistor
    return {"settle_model_ns": t_model * 1e9, "settle_transistor_ns": t_transistor * 1e9,
            "final_model_mv": final_model * 1e3, "final_transistor_mv": final_transistor * 1e3,
            "settle_error_signed_pct": signed, "settle_error_pct": abs(signed)}


def _settle_record(bench, tag):
    record = bench.file(f"settle_{tag}.txt")
    bench.file("settle.txt").replace(record)
    time_points, (vod, ph2) = read_wrdata(record, 2)
    return time_points, vod, ph2


def power_down_parameters(path, corner):
    """ipd and tau_wake of the model at `corner`, from the table of power-down by corner."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such table")
    rows = list(csv.DictReader(path.read_text().splitlines()))
    if not rows or set(rows[0]) != set(POWER_DOWN_COLUMNS):
        raise BenchError(f"{path}: the columns must be {', '.join(POWER_DOWN_COLUMNS)}")
    found = [row for row in rows if row["corner"] == corner]
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} rows for corner {corner}, expected exactly one")
    try:
        tau_wake = float(found[0]["tau_wake_us"]) * 1e-6
        ipd = float(found[0]["ipd_ua"]) * 1e-6
    except (TypeError, ValueError):
        raise BenchError(f"{path}: the row of {corner} is not two numbers") from None
    if not (math.isfinite(tau_wake) and tau_wake > 0 and math.isfinite(ipd) and ipd >= 0):
        raise BenchError(f"{path}: {corner} needs a positive tau_wake_us and an ipd_ua of 0 or more")
    return {"ipd": ipd, "tau_wake": tau_wake}


def power_down_figures(time_points, vectors, tau_wake):
    """Wake-up time after the fall of pd, and the supply current over the last 10 ns before it."""
    *wake_vectors, idda = vectors
    times, _, _ = wake_times(time_points, *wake_vectors)
    fall = stretches(time_points, wake_vectors[-1], wake_vectors[-2])[0][0]
    needed = times[0] + WAKE_TAIL_TAUS * tau_wake + WAKE_TAIL
    if time_points[-1] - fall < needed:
        raise MeasureError(f"the record ends {(time_points[-1] - fall) * 1e6:.4g} us after pd falls, and a "
                           f"wake-up of {times[0] * 1e6:.4g} us needs {needed * 1e6:.4g} us")
    before = (time_points >= fall - PD_CURRENT_SPAN) & (time_points < fall)
    if fall - PD_CURRENT_SPAN < time_points[0] or np.count_nonzero(before) < 2:
        raise MeasureError(f"pd falls at {fall * 1e9:.4g} ns, too early to read the supply current before it")
    current = float(np.trapezoid(idda[before], time_points[before]) / np.ptp(time_points[before]))
    return times[0], current


def waking(bench, parameters):
    """The model's wake-up from an unbounded power-down, and its supply current in power-down."""
    stop = WAKE_FALL + WAKE_RECORD_TAUS * parameters["tau_wake"] + WAKE_RECORD_MARGIN
    bench.run("model_wake", "gonfalon_swing wake, model",
              bench.model_lines(parameters) + [f".param wake_stop={stop:.6g}"] + read_body("model/wake.sp"))
    try:
        time_points, vectors = read_wrdata(bench.file("model_wake.txt"), 7)
        wake, current = power_down_figures(time_points, vectors, parameters["tau_wake"])
    except MeasureError as error:
        raise BenchError(f"model wake: {error}") from None
    return {"model_wake_us": wake * 1e6, "model_pd_supply_ua": current * 1e6}


def distortion(bench, parameters):
    bench.run("model_thd", "gonfalon_swing THD, model", bench.model_lines(parameters) + read_body("model/thd.sp"))
    try:
        time_points, (vod, ph2) = read_wrdata(bench.file("model_thd.txt"), 2)
        samples = end_of_amplify(time_points, vod, ph2)
        if samples.size < THD_SKIP + THD_CONVERSIONS:
            raise MeasureError(f"{samples.size} conversions, needs {THD_SKIP + THD_CONVERSIONS}")
        record = samples[THD_SKIP:THD_SKIP + THD_CONVERSIONS]
        return {"thd_db": thd_db(record, THD_CYCLES), "thd_output_vpp": 2 * amplitude(record, THD_CYCLES),
                "thd_conversions": THD_CONVERSIONS, "thd_cycles": THD_CYCLES}
    except MeasureError as error:
        raise BenchError(f"THD: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.bench", description=__doc__)
    parser.parse_args(argv)

    try:
        bench = Bench()
        power_down = power_down_parameters(POWER_DOWN_TABLE, bench.corner)
        parameters, figures = extract(bench, power_down)
        figures.update(distortion(bench, parameters))
        figures.update(settling(bench, parameters))
        figures.update({"tau_wake_us": parameters["tau_wake"] * 1e6, "ipd_ua": parameters["ipd"] * 1e6})
        if bench.corner in WAKE_CORNERS:
            figures.update(waking(bench, parameters))
    except (BenchError, ExtractError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1

    for name, value in bench.cpu.items():
        figures[f"cpu_{name}_s"] = value
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model.bench: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
