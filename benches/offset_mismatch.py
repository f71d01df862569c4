"""Threshold shifts of the offset search's first and last step, read from its log.

Run by signoff after each run of benches/offset.sp, in the run's folder ($SIGNOFF_DIR).
"""

import os
import re
import sys
from pathlib import Path

FIRST = "mismatch: delvto at the first step"
LAST = "mismatch: delvto at the last step"
DUT = "double_tail_comparator"

# the first word of each line of ngspice's show table
TABLE = ("BSIM4v5:", "device", "model", "delvto")


class MismatchError(RuntimeError):
    pass


def shifts(text, mark):
    """Instance and delvto of every MOS device in the show table after mark."""
    lines = text.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == mark)
    except StopIteration:
        raise MismatchError(f"no table after '{mark}'") from None
    found = {}
    instances = []
    for line in lines[start + 1:]:
        words = line.split()
        if not words:
            continue
        if words[0] not in TABLE:
            break
        if words[0] == "model":
            instances = [word.split(":")[0] for word in words[1:]]
        elif words[0] == "delvto":
            if len(words) - 1 != len(instances):
                raise MismatchError(f"a delvto row of {len(words) - 1} values follows {len(instances)} devices")
            for instance, value in zip(instances, words[1:]):
                try:
                    found[instance.lower()] = float(value)
                except ValueError:
                    raise MismatchError(f"delvto of {instance} reads '{value}'") from None
            instances = []
    if not found:
        raise MismatchError(f"the table after '{mark}' holds no device")
    return found


def instances(netlist):
    """The words of every instance line inside the comparator's subcircuit."""
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == DUT
        elif words[0].lower().startswith(".ends"):
            inside = False
        elif inside and words[0][0] in "xX":
            yield words


def input_device(netlist):
    """The instance of the first nMOS on inp in the comparator's subcircuit, as ngspice names it."""
    for words in instances(netlist):
        if len(words) > 5 and words[2] == "inp" and "nfet" in words[5]:
            return f"xdut.{words[0].lower()}"
    raise MismatchError(f"no nMOS with its gate on inp in subcircuit {DUT}")


def device_count(netlist):
    """Instances in the comparator's subcircuit, each one MOS device of the kit."""
    return sum(1 for _ in instances(netlist))


def compare(text, netlist):
    first, last = shifts(text, FIRST), shifts(text, LAST)
    if first.keys() != last.keys():
        raise MismatchError("the first and last tables list different devices")
    expected = sum(1 for name in first if name.startswith("xdut."))
    if expected != device_count(netlist):
        raise MismatchError(f"the tables list {expected} devices of the comparator, its netlist "
                            f"{device_count(netlist)}")
    changed = sorted(name for name in first if first[name] != last[name])
    if changed:
        raise MismatchError(f"the mismatch draw changed between steps, at {', '.join(changed[:3])}")
    device = input_device(netlist)
    if device not in first:
        raise MismatchError(f"{device} is not in the delvto tables")
    return first[device] * 1000, last[device] * 1000


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        text = (folder / "run.log").read_text()
        netlist = (folder / "cells.spice").read_text()
        vth_first, vth_last = compare(text, netlist)
    except (OSError, MismatchError) as error:
        print(f"offset_mismatch: {error}", file=sys.stderr)
        return 1
    print(f"vth_first_mv = {vth_first:.6g}")
    print(f"vth_last_mv = {vth_last:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
