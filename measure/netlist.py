"""Where a bench's core netlist came from"""

import re

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I | re.M)
EXTRACTED = re.compile(r"^\*\s*(\S+), extracted by Magic\s*$", re.I)
INSTANCE = re.compile(r"^x\S*\s.*\s(\S+)\s*$", re.I)


def definition(text, cell):
    """(comment line just above, body lines) of the first .subckt CELL, which ngspice keeps."""
    lines = text.split("\n")
    for number, line in enumerate(lines):
        match = SUBCKT.match(line.strip())
        if match and match[1].lower() == cell.lower():
            above = lines[number - 1].strip() if number else ""
            body = []
            for inner in lines[number + 1:]:
                inner = inner.strip()
                if inner.lower().startswith(".ends"):
                    return above, body
                if inner and not inner.startswith("*"):
                    body.append(inner)
            raise ValueError(f".subckt {cell} has no .ends")
    raise ValueError(f"the netlist defines no .subckt {cell}")


def extracted_source(text, cell="core"):
    """A line that says where CELL came from, or ValueError unless it is a flat Magic extraction with wiring capacitance."""
    above, body = definition(text, cell)
    calls = [match[1] for match in map(INSTANCE.match, body) if match]
    devices = [line for line in body if line[0].lower() in "xqmcr" and not line.lower().startswith(("cw", "rw", "rtie", "rfloat", "rlabel", "rsubstrate"))]
    wiring = [line for line in body if line.lower().startswith("cw")]
    if not EXTRACTED.match(above) or EXTRACTED.match(above)[1].lower() != cell.lower():
        raise ValueError(f"{cell} is not the extraction: its definition follows '{above[:60]}'")
    if any(name.lower() in ("vco_core", "cap_bank", "doubler") for name in calls):
        raise ValueError(f"{cell} calls its schematic leaves, so it is not the extraction")
    if not wiring:
        raise ValueError(f"{cell} carries no wiring capacitance")
    farads = sum(float(line.split()[3]) for line in wiring)
    return f"{cell}: extracted by Magic, {len(devices)} devices, {len(wiring)} wiring capacitors, {farads * 1e15:.1f} fF in all"
