"""Logic bench of gs_phases: Icarus benches on the RTL and the routed netlist, and the model run."""

import os
import re
import subprocess
import sys
from pathlib import Path

from logic import model_run, netlist
from measure import MeasureError, read_wrdata
from measure.command import BenchError, environment

ROOT = Path(__file__).resolve().parent.parent
PHASES_BENCH = ROOT / "tests/logic/gs_phases_tb.sv"
RESET_BENCH = ROOT / "tests/logic/gs_phases_reset_tb.sv"
POWER_DOWN_BENCH = ROOT / "tests/logic/gs_phases_pd_tb.sv"
HOLD_DEFAULT = re.compile(r"\bparameter\s+int\s+HoldConversions\s*=\s*(\d+)\s*[,)]")
MODEL_BODY = ROOT / "benches/logic_model.sp"
MODEL_CYCLES = 7
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
COSIM_PATH = '"$ROOT/build/rtl/gs_phases.vvp"'
INCLUDE = re.compile(r"""^(\s*\.include\s+)(\S+)\s*$""", re.IGNORECASE)
SPICE_FAILURE = re.compile(r"\berror\b|aborted|singular matrix|timestep too small", re.IGNORECASE)


def run(command, log, cwd):
    try:
        done = subprocess.run([str(part) for part in command], cwd=cwd, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot start {command[0]}: {error}") from None
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        raise BenchError(f"{Path(str(command[0])).name} exited with {done.returncode}, see {log}")
    return output


def count(output, name, label):
    values = re.findall(rf"^{name} = (\d+)$", output, re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"{label}: {len(values)} lines '{name} = N', expected exactly one")
    return int(values[0])


def cell_models():
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models = [library / "sg13g2_udp.v", library / "sg13g2_stdcell.v"]
    for model in models:
        if not model.is_file():
            raise BenchError(f"{model}: no such cell model")
    return models


def hold_conversions(text):
    """The default servo hold count of gs_phases, from its source."""
    values = HOLD_DEFAULT.findall(text)
    if len(values) != 1:
        raise BenchError(f"{len(values)} defaults of HoldConversions in gs_phases, expected exactly one")
    if int(values[0]) < 1:
        raise BenchError(f"HoldConversions defaults to {values[0]}, so the servo is never held")
    return int(values[0])


def icarus(work, name, sources, bench, figure, parameters=None):
    """Compile and run one Icarus bench, and return its count."""
    image = work / f"{name}.vvp"
    overrides = [f"-P{Path(bench).stem}.{key}={value}" for key, value in (parameters or {}).items()]
    run(["iverilog", "-g2012", *overrides, "-o", image, *sources, bench], work / f"{name}.compile.log", work)
    output = run(["vvp", "-n", image], work / f"{name}.log", work)
    return count(output, figure, name)


def routed_netlist(work):
    flow_work = work / "flow"
    env = dict(os.environ, FLOW_WORK=str(flow_work))
    log = work / "flow.log"
    with open(log, "w") as stream:
        done = subprocess.run([str(ROOT / "flow/run.sh"), "--no-drc"], cwd=ROOT, env=env,
                              stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"the flow script exited with {done.returncode}, see {log}")
    path = flow_work / "results/ihp-sg13g2/gs_phases/base/6_final.v"
    if not path.is_file():
        raise BenchError(f"{path}: the flow wrote no routed netlist")
    return path


def kit_osdi(header):
    match = re.search(r"^\s*\.lib\s+(\S+)", header, re.MULTILINE | re.IGNORECASE)
    if not match or "libs.tech" not in Path(match.group(1)).parts:
        raise BenchError("cannot find the kit's OSDI models from the header")
    parts = Path(match.group(1)).parts
    return Path(*parts[:parts.index("libs.tech") + 1]) / "ngspice/osdi"


def body_lines(path):
    """The deck without its title and .end, with relative includes made absolute."""
    lines = path.read_text().splitlines()[1:]
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    body = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and not Path(match.group(2)).is_absolute():
            line = f"{match.group(1)}{(path.parent / match.group(2)).resolve()}"
        body.append(line)
    return body


def run_model(work, header, cells):
    """The stage around the OTA model, clocked by gs_phases in d_cosim, and its failures."""
    model_dir = work / "model"
    model_dir.mkdir(exist_ok=True)

    # own builds of the phase generator and the model
    cosim = model_dir / "gs_phases.vvp"
    run(["iverilog", "-g2012", "-s", "gs_phases_cosim", "-o", cosim, ROOT / "rtl/gs_phases.sv"],
        model_dir / "rtl.log", model_dir)
    osdi = model_dir / "gs_ota.osdi"
    run(["openvaf", ROOT / "model/gs_ota.va", "-o", osdi], model_dir / "openvaf.log", model_dir)

    top = (ROOT / "ip/gonfalon_swing.sp").read_text()
    if top.count(COSIM_PATH) != 1:
        raise BenchError(f"the top level does not load {COSIM_PATH} exactly once")
    (model_dir / "gonfalon_swing.sp").write_text(top.replace(COSIM_PATH, f'"{cosim}"'))

    # The top level instantiates gs_analog, so it gets the model in its place here.
    ports = ("vdda vddd vss inp inn outp outn vcm vcmi ibias trim0 trim1 trim2 trim3 trim4 trim5 "
             "ph1_in ph1e_in ph2_in ph1 ph1_n ph1e ph1e_n ph2 ph2_n pd_in servo_hold_in")
    deck = [
        "* logic_model: gs_phases clocking the gain-of-2 stage around the OTA model",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT / 'model/gs_analog_model.sp'}",
        f".subckt gs_analog {ports}",
        f"xmodel {ports} gs_analog_model",
        ".ends gs_analog",
        f".include {model_dir / 'gonfalon_swing.sp'}",
        *body_lines(MODEL_BODY),
        ".end",
    ]
    (model_dir / "logic_model.sp").write_text("\n".join(deck) + "\n")

    osdi_dir = kit_osdi(header.read_text())
    init = ["set num_threads=1"] + [f"osdi {osdi_dir / name}" for name in KIT_OSDI] + [f"osdi {osdi}"]
    (model_dir / ".spiceinit").write_text("\n".join(init) + "\n")

    output = run(["ngspice", "-b", "logic_model.sp"], model_dir / "logic_model.log", model_dir)
    for line in output.splitlines():
        if SPICE_FAILURE.search(line):
            raise BenchError(f"ngspice reports: {line.strip()}")
    if "logic_model done" not in output:
        raise BenchError("the model run stopped before its end")

    try:
        time, vectors = read_wrdata(model_dir / "logic_model.txt", len(model_run.COLUMNS))
        return model_run.measure(time, vectors, MODEL_CYCLES)
    except MeasureError as error:
        raise BenchError(f"model run: {error}") from None


def main():
    try:
        work = Path(environment("SIGNOFF_DIR")).resolve()
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        cells = Path(environment("SIGNOFF_NETLIST")).resolve()
        routed = routed_netlist(work)
        models = cell_models()
        rtl = [ROOT / "rtl/gs_phases.sv"]
        count_parameter = {"HoldConversions": hold_conversions(rtl[0].read_text())}

        figures = {
            "bench_rtl_failures": icarus(work, "phases_rtl", rtl, PHASES_BENCH, "failures"),
            "bench_routed_failures": icarus(work, "phases_routed", models + [routed], PHASES_BENCH, "failures"),
            "bench_pd_rtl_failures": icarus(work, "pd_rtl", rtl, POWER_DOWN_BENCH, "failures", count_parameter),
            "bench_pd_routed_failures": icarus(work, "pd_routed", models + [routed], POWER_DOWN_BENCH, "failures",
                                               count_parameter),
            "reset_unknowns_rtl": icarus(work, "reset_rtl", rtl, RESET_BENCH, "reset_unknowns"),
            "reset_unknowns_routed": icarus(work, "reset_routed", models + [routed], RESET_BENCH,
                                            "reset_unknowns"),
        }
        try:
            missing_flops = netlist.flop_failures(routed.read_text())
        except netlist.NetlistError as error:
            raise BenchError(f"routed netlist: {error}") from None
        for phase in missing_flops:
            print(f"logic.bench: {phase} does not come straight from a flop of its own", file=sys.stderr)
        figures["flop_failures"] = len(missing_flops)

        model = run_model(work, header, cells)
    except BenchError as error:
        print(f"logic.bench: {error}", file=sys.stderr)
        return 1

    failures = (figures["bench_rtl_failures"] + figures["bench_routed_failures"] + figures["bench_pd_rtl_failures"]
                + figures["bench_pd_routed_failures"] + figures["flop_failures"] + model["failures"])
    print(f"failures = {failures}")
    print(f"reset_unknowns = {figures['reset_unknowns_rtl'] + figures['reset_unknowns_routed']}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    for name, value in model.items():
        print(f"model_{name} = {value:.6g}" if isinstance(value, float) else f"model_{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
