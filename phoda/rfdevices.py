# ============================================================================
# rfdevices.py          RF-mode check of the gain cell's transistors
# ============================================================================

import re

# Gates of M1, M2 and M3 inside gain_cell. M4 (gate ng4) is not an RF device.
RF_GATES = ("g", "ng2", "ng3s")
MOS_MODEL = "sg13_lv_nmos"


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


def check_gain_cell(text):
    """Count the RF transistors of gain_cell and raise NetlistError when one lacks its mode.

    Every sg13_lv_nmos whose gate is g, ng2 or ng3s must carry rfmode=1. In a
    cell extracted from the layout they must also carry pre_layout=0, because
    the kit's default adds estimated parasitics on top of the extracted ones.
    """
    cells = [block for block in subckt_blocks(text) if block[0].lower() == "gain_cell"]
    if len(cells) != 1:
        raise NetlistError(f"{len(cells)} gain_cell subcircuits, expected one")
    _, _, comment, devices = cells[0]
    extracted = "extracted" in comment.lower()

    count = 0
    for line in devices:
        words = line.split()
        if MOS_MODEL not in (word.lower() for word in words):
            continue
        position = [word.lower() for word in words].index(MOS_MODEL)
        if position != 5:
            raise NetlistError(f"transistor line not in the form X d g s b model: {line!r}")
        if words[2] not in RF_GATES:
            continue
        values = parameters(words[position + 1:])
        if values.get("rfmode") != "1":
            raise NetlistError(f"RF transistor without rfmode=1: {line!r}")
        if extracted and values.get("pre_layout") != "0":
            raise NetlistError(f"extracted RF transistor without pre_layout=0: {line!r}")
        count += 1
    if count == 0:
        raise NetlistError("gain_cell holds no RF transistor")
    return count, extracted
