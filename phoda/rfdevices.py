# ============================================================================
# rfdevices.py          RF-mode check of the gain cell's transistors
# ============================================================================

import sys

# Gates of M1, M2 and M3 inside gain_cell. M4 (gate ng4) is not an RF device.
RF_GATES = ("g", "ng2", "ng3s")
MOS_MODEL = "sg13_lv_nmos"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(ValueError):
    """A cell netlist that cannot be read or breaks the RF-device rule."""


def subckt_blocks(text):
    """Each subcircuit as (name, ports, comment lines above it, device lines)."""
    lines = []
    for raw in text.split("\n"):
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())

    blocks = []
    current = None
    comment = ""
    for line in lines:
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"subcircuit line without a name: {line!r}")
            current = (words[1], words[2:], comment, [])
        elif lower.startswith(".ends"):
            if current is None:
                raise NetlistError(".ends without .subckt")
            blocks.append(current)
            current = None
            comment = ""
        elif current is not None and line and not line.startswith("*"):
            current[3].append(line)
        elif current is None and line.startswith("*"):
            comment += line + "\n"
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return blocks


def parameters(words):
    """name=value pairs of an instance line."""
    found = {}
    for word in words:
        if "=" in word:
            name, value = word.split("=", 1)
            found[name.lower()] = value
    return found


def ohms(text):
    """Value of a resistor, with its SPICE scale suffix."""
    lower = text.lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if lower.endswith(suffix):
            return float(lower[:-len(suffix)]) * SUFFIX[suffix]
    return float(lower)


def resolved(value, defaults):
    """A parameter value, with {name} read as the subcircuit's default of name."""
    if value.startswith("{") and value.endswith("}"):
        name = value[1:-1].strip().lower()
        if name not in defaults:
            raise NetlistError(f"parameter {name} has no default on the subcircuit line")
        return defaults[name]
    return value


def gate_feeds(devices):
    """Plain resistors of the cell from an RF gate net to another net: {inner net: (gate net, ohms)}."""
    feeds = {}
    for line in devices:
        words = line.split()
        if not words[0][0] in "rR" or len(words) < 4:
            continue
        ends = words[1:3]
        for port, inner in (ends, ends[::-1]):
            if port in RF_GATES and inner not in RF_GATES:
                try:
                    value = ohms(words[3])
                except ValueError as error:
                    raise NetlistError(f"gate feed resistor without a value: {line!r}") from error
                if value <= 0:
                    raise NetlistError(f"gate feed resistor of {value} ohm: {line!r}")
                if inner in feeds:
                    raise NetlistError(f"two gate feed resistors on {inner}")
                feeds[inner] = (port, value)
    return feeds


def check_gain_cell(text):
    """Check the RF transistors of gain_cell; return (count, extracted, feed ohms by gate net).

    Every sg13_lv_nmos whose gate is g, ng2 or ng3s must carry rfmode=1. In a
    cell extracted from the layout each of them must be reached through the
    resistance of its drawn gate feed, and must keep the kit's pre_layout=1,
    because the extraction adds no contact-to-gate or overlap capacitance.
    """
    cells = [block for block in subckt_blocks(text) if block[0].lower() == "gain_cell"]
    if len(cells) != 1:
        raise NetlistError(f"{len(cells)} gain_cell subcircuits, expected one")
    _, ports, comment, devices = cells[0]
    extracted = "extracted" in comment.lower()
    defaults = parameters(ports)
    feeds = gate_feeds(devices) if extracted else {}

    count = 0
    fed = {}
    for line in devices:
        words = line.split()
        if MOS_MODEL not in (word.lower() for word in words):
            continue
        position = [word.lower() for word in words].index(MOS_MODEL)
        if position != 5:
            raise NetlistError(f"transistor line not in the form X d g s b model: {line!r}")
        gate = words[2]
        if gate in RF_GATES and extracted:
            raise NetlistError(f"extracted RF transistor without its gate feed resistance: {line!r}")
        if gate not in RF_GATES and gate not in feeds:
            continue
        values = parameters(words[position + 1:])
        if values.get("rfmode") != "1":
            raise NetlistError(f"RF transistor without rfmode=1: {line!r}")
        if extracted:
            if resolved(values.get("pre_layout", "1"), defaults) != "1":
                raise NetlistError(f"extracted RF transistor without pre_layout=1: {line!r}")
            port, value = feeds[gate]
            fed[port] = value
        count += 1
    if count == 0:
        raise NetlistError("gain_cell holds no RF transistor")
    if extracted and sorted(fed) != sorted(RF_GATES):
        missing = ", ".join(gate for gate in RF_GATES if gate not in fed)
        raise NetlistError(f"no fed RF transistor on {missing}")
    return count, extracted, fed


# Plain decks run the check on their own cells through a backquote and stop
# when it prints 0:
#     let rf_ok = `python3 $ROOT/phoda/rfdevices.py cells.spice`
def main(argv):
    if len(argv) != 2:
        print("0")
        print("usage: rfdevices.py CELLS", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as netlist:
            check_gain_cell(netlist.read())
    except (OSError, NetlistError) as error:
        print("0")
        print(f"rfdevices: {error}", file=sys.stderr)
        return 1
    print("1")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
