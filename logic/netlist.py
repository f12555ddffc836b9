"""Drivers of the phase outputs in a flat gate-level netlist."""

import re

INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\);", re.MULTILINE | re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()\s]*)\s*\)")
OUTPUT_PINS = {"X", "Y", "Q", "Q_N"}
FLOP = re.compile(r"^sg13g2_df\w+$")
BUFFER = re.compile(r"^sg13g2_buf_\d+$")
PHASES = ("ph1", "ph1e", "ph2")


class NetlistError(Exception):
    pass


def drivers(text):
    """Map each net to the (cell, instance, pin) that drives it, and each instance to its inputs."""
    driven, inputs = {}, {}
    for cell, instance, body in INSTANCE.findall(text):
        pins = dict(CONNECTION.findall(body))
        inputs[instance] = {pin: net for pin, net in pins.items() if pin not in OUTPUT_PINS}
        for pin, net in pins.items():
            if pin in OUTPUT_PINS and net:
                if net in driven:
                    raise NetlistError(f"net {net} has two drivers")
                driven[net] = (cell, instance, pin)
    if not driven:
        raise NetlistError("no kit cell instance found")
    return driven, inputs


def phase_flops(text):
    """The flop behind each phase output, through buffers only; None where a phase has none."""
    driven, inputs = drivers(text)
    found = {}
    for phase in PHASES:
        net, flop = phase, None
        for _ in range(8):
            if net not in driven:
                break
            cell, instance, pin = driven[net]
            if FLOP.match(cell) and pin == "Q":
                flop = instance
                break
            if not BUFFER.match(cell):
                break
            net = inputs[instance].get("A")
        found[phase] = flop
    return found


def flop_failures(text):
    """Phases that do not come from a flop of their own."""
    flops = phase_flops(text)
    failures = [phase for phase, flop in flops.items() if flop is None]
    owners = [flop for flop in flops.values() if flop is not None]
    if len(set(owners)) != len(owners):
        failures.append("shared flop")
    return failures
