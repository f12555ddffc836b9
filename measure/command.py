"""Pieces shared by the command benches: signoff's environment and the kit's compiled models."""

import os
import re
from pathlib import Path

KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def kit_osdi(header):
    """The kit's OSDI folder, from the header's .lib path or else from PDK_ROOT."""
    for line in header.splitlines():
        match = re.match(r"\s*\.lib\s+(\S+)", line, re.IGNORECASE)
        if match and "libs.tech" in Path(match.group(1)).parts:
            parts = Path(match.group(1)).parts
            return Path(*parts[:parts.index("libs.tech") + 1]) / "ngspice" / "osdi"
    if os.environ.get("PDK_ROOT"):
        return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    raise BenchError("cannot find the kit's OSDI models from the header or PDK_ROOT")


def write_spiceinit(directory, header, extra=()):
    """One thread, the kit's models and any further OSDI files, for every ngspice run in directory."""
    osdi = kit_osdi(Path(header).read_text())
    init = ["set num_threads=1"] + [f"osdi {osdi / name}" for name in KIT_OSDI] + [f"osdi {path}" for path in extra]
    (Path(directory) / ".spiceinit").write_text("\n".join(init) + "\n")
