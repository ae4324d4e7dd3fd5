#!/usr/bin/env python3
# ============================================================================
# gate_feed.py          Extracted RF devices with their drawn gate feed
# ============================================================================
"""Put the drawn gate feed and the kit's layout estimate on the RF devices.

Magic's capacitance rules hold no contact-to-gate or overlap terms, so the
extracted RF devices keep the kit's pre_layout=1, here as the subcircuit
parameter rf_pre_layout (default 1) that a bench may set to 0 for the
optimistic view. Each RF gate net NET is split into NET and NET_feed with
the resistance of its drawn feed between them, as the layout script
computed it from the drawn geometry. The file is rewritten in place.

    gate_feed.py FEEDS NETLIST
"""

import re
import sys

CELL = "gain_cell"
RF_GATES = ("g", "ng2", "ng3s")


class FeedError(ValueError):
    """A feed file or netlist that cannot be turned into the realistic view."""


def read_feeds(text):
    """Feed resistance of each RF gate, {net: ohms}, from lines 'NET OHMS'."""
    feeds = {}
    for number, line in enumerate(text.split("\n"), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in RF_GATES:
            raise FeedError(f"line {number} is not 'NET OHMS' with NET one of {', '.join(RF_GATES)}: {line!r}")
        try:
            value = float(words[1])
        except ValueError as error:
            raise FeedError(f"line {number}: {words[1]!r} is not a number") from error
        if not 0 < value < 1e3:
            raise FeedError(f"line {number}: a feed of {value} ohm is not a drawn wire")
        if words[0] in feeds:
            raise FeedError(f"line {number}: {words[0]} given twice")
        feeds[words[0]] = value
    missing = [net for net in RF_GATES if net not in feeds]
    if missing:
        raise FeedError(f"no feed for {', '.join(missing)}")
    return feeds


def realistic(netlist, feeds):
    """Netlist text of the cell with pre_layout={rf_pre_layout} and the feeds on its RF devices."""
    lines = netlist.split("\n")
    starts = [k for k, line in enumerate(lines) if re.match(rf"\.subckt\s+{CELL}\b", line, re.I)]
    if len(starts) != 1:
        raise FeedError(f"{len(starts)} subcircuits {CELL}, expected one")
    start = starts[0]
    if start + 1 < len(lines) and lines[start + 1].startswith("+"):
        raise FeedError("the subcircuit line is continued; expected it on one line")
    if "rf_pre_layout" in lines[start]:
        raise FeedError("the netlist already holds the realistic view")
    lines[start] += " rf_pre_layout=1"

    fed = set()
    end = None
    for k in range(start + 1, len(lines)):
        words = lines[k].split()
        if words and words[0].lower() == ".ends":
            end = k
            break
        if len(words) < 6 or words[5].lower() != "sg13_lv_nmos" or "rfmode=1" not in words[6:]:
            continue
        if words[2] not in feeds:
            raise FeedError(f"RF device {words[0]} has its gate on {words[2]}, which has no feed")
        settings = [word for word in words[6:] if word.lower().startswith("pre_layout=")]
        if settings != ["pre_layout=0"]:
            raise FeedError(f"RF device {words[0]} does not carry the extractor's pre_layout=0")
        fed.add(words[2])
        words[2] += "_feed"
        words = [("pre_layout={rf_pre_layout}" if word == "pre_layout=0" else word) for word in words]
        lines[k] = " ".join(words)
    if end is None:
        raise FeedError(f"{CELL} has no .ends")
    missing = [net for net in RF_GATES if net not in fed]
    if missing:
        raise FeedError(f"no RF device on {', '.join(missing)}")

    resistors = [f"rfeed_{net} {net} {net}_feed {feeds[net]:.4g}" for net in RF_GATES]
    return "\n".join(lines[:end] + resistors + lines[end:])


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().split("\n")[-1].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as feed_file:
            feeds = read_feeds(feed_file.read())
        with open(argv[2]) as netlist_file:
            text = realistic(netlist_file.read(), feeds)
        with open(argv[2], "w") as netlist_file:
            netlist_file.write(text)
    except (OSError, FeedError) as error:
        print(f"gate_feed: {error}", file=sys.stderr)
        return 1
    for net in RF_GATES:
        print(f"gate_feed: {net} {feeds[net]:.4g} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
