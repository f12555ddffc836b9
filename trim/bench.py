"""Trim and hold benches of the offset trim, one ngspice .op per code."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from measure.command import BenchError, environment, write_spiceinit
from trim.procedure import CODE_MAX, STEP_MV, TrimError, check_reading, span, trim

TRIM_TEMP = "27"
TRIM_VDD = "1.2"

INCLUDE = re.compile(r"""^(\s*\.(?:include|inc|lib)\s+)(["']?)([^\s"']+)\2(.*)$""", re.IGNORECASE)
FIGURE = re.compile(r"^\s*offset_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
FAILURE = re.compile(r"\berror\b|aborted", re.IGNORECASE)


def trim_condition(header):
    """Move a corner header to the trim condition, keeping process, mismatch and seed."""
    counts = {"temp": 0, "vdd": 0, "vddd": 0}

    def assign(match):
        counts[match.group(1).lower()] += 1
        return f"{match.group(1)}={TRIM_VDD}"

    lines = []
    for line in header.splitlines():
        if re.match(r"\s*\.temp\b", line, re.IGNORECASE):
            counts["temp"] += 1
            line = f".temp {TRIM_TEMP}"
        elif re.match(r"\s*\.param\b", line, re.IGNORECASE):
            line = re.sub(r"\b(vddd|vdd)\s*=\s*\S+", assign, line, flags=re.IGNORECASE)
        lines.append(line)

    for name, count in counts.items():
        if count != 1:
            raise BenchError(f"header sets {name} {count} times, expected once")
    return "\n".join(lines) + "\n"


def read_body(path):
    """Body lines without title and .end, with relative includes made absolute."""
    path = Path(path).resolve()
    if not path.is_file():
        raise BenchError(f"{path}: no such body")
    lines = path.read_text().splitlines()[1:]
    while lines and not lines[-1].strip():
        lines.pop()
    if lines and lines[-1].strip().lower() == ".end":
        lines.pop()
    if not any(line.strip() for line in lines):
        raise BenchError(f"{path}: body is empty")

    body = []
    for line in lines:
        if re.match(r"\s*\.param\b.*\btrim_code\s*=", line, re.IGNORECASE):
            raise BenchError(f"{path}: the body sets trim_code itself")
        match = INCLUDE.match(line)
        # a .lib with no section is a section header, not a file
        is_file = match and (not match.group(1).strip().lower().startswith(".lib") or match.group(4).strip())
        if is_file and not Path(match.group(3)).is_absolute():
            target = (path.parent / match.group(3)).resolve()
            line = f"{match.group(1)}{match.group(2)}{target}{match.group(2)}{match.group(4)}"
        body.append(line)
    return body


def assemble(title, header, netlist, code, body):
    lines = [f"* {title}", f".include {header}", f".include {netlist}", f".param trim_code={code}"]
    return "\n".join(lines + body + [".end"]) + "\n"


def parse(output, returncode, label):
    if returncode != 0:
        raise BenchError(f"{label}: ngspice exited with {returncode}")
    for line in output.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"{label}: ngspice reports: {line.strip()}")
    figures = FIGURE.findall(output)
    if len(figures) != 1:
        raise BenchError(f"{label}: {len(figures)} offset_mv lines, expected exactly one")
    try:
        return float(figures[0])
    except ValueError:
        raise BenchError(f"{label}: offset_mv = {figures[0]} is not a number") from None


class Bench:
    def __init__(self, body):
        self.directory = Path(environment("SIGNOFF_DIR")).resolve()
        self.header = Path(environment("SIGNOFF_HEADER")).resolve()
        self.netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        for path in (self.directory, self.header, self.netlist):
            if not path.exists():
                raise BenchError(f"{path}: does not exist")
        self.body = read_body(body)

        write_spiceinit(self.directory, self.header)

    def meter(self, tag, header):
        """A cached measure(code) that runs one ngspice .op per code."""
        readings = {}

        def measure(code):
            if code not in readings:
                readings[code] = self.run(tag, header, code)
            return readings[code]

        return measure

    def run(self, tag, header, code):
        name = f"trim_{tag}_{code:02d}"
        deck = self.directory / f"{name}.sp"
        deck.write_text(assemble(f"gonfalon_swing offset, {tag}, code {code}", header, self.netlist, code, self.body))
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.directory, stdin=subprocess.DEVNULL,
                                  capture_output=True, text=True)
        except OSError as error:
            raise BenchError(f"cannot start ngspice: {error}") from None
        output = done.stdout + done.stderr
        (self.directory / f"{name}.log").write_text(output)
        return parse(output, done.returncode, deck.name)


def run_trim(bench, step_mv):
    measure = bench.meter("corner", bench.header)
    result = trim(measure, step_mv)
    low, high = span(measure, result.raw_mv)
    return {"offset_mv": result.offset_mv, "offset_raw_mv": result.raw_mv, "code": result.code,
            "span_low_mv": low, "span_high_mv": high}


def run_hold(bench, step_mv):
    header = bench.directory / "trim_header.sp"
    header.write_text(trim_condition(bench.header.read_text()))
    at_trim = bench.meter("trim", header)
    result = trim(at_trim, step_mv)
    low, high = span(at_trim, result.raw_mv)

    held = bench.meter("hold", bench.header)
    lower = min(result.code, CODE_MAX - 1)
    offset = check_reading(result.code, held(result.code))
    step = check_reading(lower + 1, held(lower + 1)) - check_reading(lower, held(lower))
    return {"offset_mv": offset, "code": result.code, "trimmed_mv": result.offset_mv, "step_mv": step,
            "span_low_mv": low, "span_high_mv": high}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m trim.bench", description=__doc__)
    parser.add_argument("mode", choices=("trim", "hold"))
    parser.add_argument("body", help="ngspice deck body that prints offset_mv for {trim_code}")
    parser.add_argument("--step-mv", type=float, default=STEP_MV, help=f"trim step per code (default {STEP_MV})")
    args = parser.parse_args(argv)

    try:
        bench = Bench(args.body)
        figures = (run_trim if args.mode == "trim" else run_hold)(bench, args.step_mv)
    except (BenchError, TrimError) as error:
        print(f"trim.bench: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}" if name == "code" else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
