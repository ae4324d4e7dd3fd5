#!/usr/bin/env python3
# ============================================================================
# merge_fingers.py      Extracted fingers merged into schematic devices
# ============================================================================
"""Merge the parallel transistor fingers of an extracted netlist.

Magic writes one line for each drawn finger, with drain and source swapped
on every other one. Fingers with the same model, size, gate, bulk and pair
of diffusion nets are in parallel, so they are written back as one device
with m, its drain on the side of the schematic device of the same key and
its junction areas and perimeters the mean over the fingers. The simulation
is the same, with a fraction of the devices. Every other line is kept as
extracted.

The kit draws one length and width deviation for each device, whatever its
m, so a merged device would carry the mismatch of a single finger. The
fingers of a device whose gate is named with --groups NET=N are dealt in
turn into N devices, each with its own mismatch draw, for the devices whose
matching sets a trimmed current. N below the finger count still overstates
their mismatch, by the square root of the fingers in a group.

    merge_fingers.py [--groups NET=N ...] EXTRACTED SCHEMATIC > MERGED
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class MergeError(ValueError):
    """A netlist that cannot be merged safely."""


def number(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def joined(text):
    """Lines with their + continuations joined."""
    lines = []
    for raw in text.split("\n"):
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def transistor(line):
    """(name, d, g, s, b, model, params) of a MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "xXmM" or words[5].lower() not in MOS_MODELS:
        return None
    params = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"transistor parameter without a value: {line!r}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    return words[0], words[1], words[2], words[3], words[4], words[5].lower(), params


def key_of(device):
    """Key that parallel fingers share: model, gate, bulk, diffusion nets and size."""
    _, drain, gate, source, bulk, model, params = device
    size = tuple(sorted((name, value) for name, value in params.items() if name not in JUNCTION + ("m", "ng")))
    return model, gate, bulk, frozenset((drain, source)), size


def schematic_devices(text):
    """Schematic transistors by their merge key, first one wins: (name, drain, source)."""
    found = {}
    for line in joined(text):
        line = line.lstrip("*") if line.startswith("**") else line
        device = transistor(line)
        if device is None:
            continue
        found.setdefault(key_of(device)[:4], (device[0], device[1], device[3]))
    return found


def merge(extracted, schematic, split=None):
    """Text of the extracted netlist with parallel fingers merged, in split[gate] devices where given."""
    split = split or {}
    names = schematic_devices(schematic)
    groups = OrderedDict()
    dealt = {}
    out = []
    for line in joined(extracted):
        device = transistor(line)
        if device is None:
            out.append(line)
            continue
        key = key_of(device)
        if device[2] in split:
            turn = dealt.get(key, 0)
            dealt[key] = turn + 1
            key = key + (turn % split[device[2]],)
        if key not in groups:
            groups[key] = []
            out.append(key)
        groups[key].append(device)
    if not groups:
        raise MergeError("no transistor in the extracted netlist")

    used = {}
    text = []
    for item in out:
        if not isinstance(item, tuple):
            text.append(item)
            continue
        fingers = groups[item]
        model, gate, bulk, nets = item[:4]
        match = names.get(item[:4])
        if match:
            name, drain, source = match
        else:
            name = fingers[0][0]
            drain, source = fingers[0][1], fingers[0][3]
        count_of_name = used.get(name, 0)
        used[name] = count_of_name + 1
        if count_of_name:
            name = f"{name}_{count_of_name}"

        totals = dict.fromkeys(JUNCTION, 0.0)
        count = 0
        for finger_name, finger_drain, _, finger_source, _, _, params in fingers:
            multiplier = int(number(params.get("m", "1")))
            swap = finger_drain != drain
            for side in ("d", "s"):
                own = "a" + side, "p" + side
                other = "a" + ("s" if side == "d" else "d"), "p" + ("s" if side == "d" else "d")
                source_keys = other if swap else own
                for target, origin in zip(own, source_keys):
                    totals[target] += number(params.get(origin, "0")) * multiplier
            count += multiplier
        params = OrderedDict((key, value) for key, value in fingers[0][6].items() if key not in JUNCTION + ("m",))
        for name_of in JUNCTION:
            params[name_of] = f"{totals[name_of] / count:.6g}"
        params["m"] = str(count)
        text.append(" ".join([name, drain, gate, source, bulk, model] + [f"{k}={v}" for k, v in params.items()]))
    return "\n".join(text)


def main(argv):
    split = {}
    files = []
    words = iter(argv[1:])
    for word in words:
        if word == "--groups":
            match = re.fullmatch(r"(\S+)=([1-9]\d*)", next(words, ""))
            if not match:
                print("merge_fingers: --groups takes NET=N with N a whole number above 0", file=sys.stderr)
                return 2
            split[match[1]] = int(match[2])
        else:
            files.append(word)
    if len(files) != 2:
        print(__doc__.strip().split("\n")[-1].strip(), file=sys.stderr)
        return 2
    try:
        with open(files[0]) as extracted, open(files[1]) as schematic:
            sys.stdout.write(merge(extracted.read(), schematic.read(), split) + "\n")
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
