"""Stand-in for ngspice -b: a part with a linear trim, a 3 mV offset at 27 C and 0.01 mV/K drift.
It prints the offset of every code, as the trim deck does."""

import os
import re
import sys
from pathlib import Path

deck = Path(sys.argv[-1]).read_text()
if "set num_threads=1" not in Path(".spiceinit").read_text():
    print("Error: num_threads not set")

includes = re.findall(r"^\.include (\S+)$", deck, re.MULTILINE)
for include in includes:
    if not Path(include).is_absolute() or not Path(include).exists():
        print(f"Error: cannot open {include}")
if "xdut src 0 gs_stub" not in deck or not deck.endswith(".end\n"):
    print("Error: deck is not assembled")

temp = float(re.search(r"^\.temp (\S+)$", Path(includes[0]).read_text(), re.MULTILINE).group(1))
first, last = map(int, re.search(r"^\.param code_first=(\d+) code_last=(\d+)$", deck, re.MULTILINE).groups())
with open(os.environ["FAKE_LOG"], "a") as log:
    log.write(f"run@{temp:g}:{first}-{last}\n")

mode = os.environ.get("FAKE_NGSPICE", "good")
codes = list(range(first, last + 1))
if mode == "missing":
    codes.remove(first + 1)
if mode == "twice":
    codes.append(first)
if mode != "silent":
    for code in codes:
        offset = 3.0 + 0.01 * (temp - 27) + (code - 31.5) * -0.38
        print(f"offset_mv {code} = {offset:.12e}")
if mode == "error":
    print("Error: singular matrix")
sys.exit(1 if mode == "exit1" else 0)
