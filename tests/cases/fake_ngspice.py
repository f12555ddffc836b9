"""Stand-in for ngspice -b: a part with a linear trim, a 3 mV offset at 27 C and 0.01 mV/K drift."""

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

code = int(re.search(r"^\.param trim_code=(\d+)$", deck, re.MULTILINE).group(1))
temp = float(re.search(r"^\.temp (\S+)$", Path(includes[0]).read_text(), re.MULTILINE).group(1))
offset = 3.0 + 0.01 * (temp - 27) + (code - 31.5) * -0.38
with open(os.environ["FAKE_LOG"], "a") as log:
    log.write(f"{code}@{temp:g}\n")

mode = os.environ.get("FAKE_NGSPICE", "good")
if mode != "silent":
    print(f"offset_mv = {offset:.12e}")
if mode == "twice":
    print(f"offset_mv = {offset:.12e}")
if mode == "error":
    print("Error: singular matrix")
sys.exit(1 if mode == "exit1" else 0)
