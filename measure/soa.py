"""Device voltages against the kit's ratings, and the HBT headroom rule"""

import re

HBT_RATINGS = {"vce": 1.6, "vbe": 1.6, "vbc": 5.1}
MOS_RATING = 1.6
HEADROOM_V = 0.25
MOS_PAIRS = (("d", "g"), ("d", "s"), ("g", "s"), ("d", "b"), ("s", "b"), ("g", "b"))

# Devices of ngspice's expanded listing: '  12 : q.x1.xq1.qnpn13g2 c b e s t ...' and 'n.x1.xm1.nsg13_lv_nmos d g s b ...'
LISTED = re.compile(r"^\s*\d+\s*:\s*([qn]\.\S+)\s+(.*)$")
HBT = re.compile(r"^q\..*\.qnpn13g2$", re.I)
MOS = re.compile(r"^n\..*\.nsg13_(lv|hv)_(n|p)mos$", re.I)
NODE = re.compile(r"[\w.\[\]#+-]+")


def devices(listing):
    """[(kind, instance, {terminal: node})] of every npn13G2 and MOS in an expanded listing."""
    found = []
    for line in listing.split("\n"):
        match = LISTED.match(line)
        if not match:
            continue
        name, nodes = match[1].lower(), match[2].split()
        if (HBT.match(name) or MOS.match(name)) and not all(NODE.fullmatch(node) for node in nodes[:4]):
            raise ValueError(f"garbled listing line: {line.strip()[:120]}")
        if HBT.match(name):
            found.append(("hbt", name, dict(zip("cbe", nodes[:3]))))
        elif MOS.match(name):
            found.append(("mos", name, dict(zip("dgsb", nodes[:4]))))
    if not found:
        raise ValueError("the listing holds no npn13G2 or MOS device")
    return found


def _v(node):
    return "0" if node in ("0", "gnd") else f"v({node})"


def _difference(nodes, first, second):
    return f"({_v(nodes[first])}-{_v(nodes[second])})"


def nodes_to_save(found):
    return sorted({node for _, _, nodes in found for node in nodes.values() if node not in ("0", "gnd")})


def control_lines(found):
    """ngspice control lines that print, for device k, soa_k_* figures over the whole transient."""
    lines = []
    for k, (kind, _, nodes) in enumerate(found):
        if kind == "hbt":
            vce, vbe, vbc = (_difference(nodes, *pair) for pair in (("c", "e"), ("b", "e"), ("b", "c")))
            lines += [f"let soa_{k}_vce = vecmax(abs{vce})", f"let soa_{k}_vbe = vecmax(abs{vbe})",
                      f"let soa_{k}_vbc = vecmax({vbc})",
                      f"let soa_{k}_headroom = vecmin({vce} + 10*({vbc} le 0))",
                      f"print soa_{k}_vce soa_{k}_vbe soa_{k}_vbc soa_{k}_headroom"]
        else:
            terms = " ".join(f"soa_{k}_{a}{b}" for a, b in MOS_PAIRS)
            lines += [f"let soa_{k}_{a}{b} = vecmax(abs{_difference(nodes, a, b)})" for a, b in MOS_PAIRS]
            lines.append(f"print {terms}")
    return lines


def judge(found, values):
    """(count of violations, smallest headroom margin in volts, [each violation], device with that margin).

    Every device's figures must be there."""
    violations, margin, worst = [], None, None
    for k, (kind, name, _) in enumerate(found):
        if kind == "hbt":
            figures = {key: values.get(f"soa_{k}_{key}") for key in (*HBT_RATINGS, "headroom")}
            limits = HBT_RATINGS
        else:
            figures = {f"{a}{b}": values.get(f"soa_{k}_{a}{b}") for a, b in MOS_PAIRS}
            limits = dict.fromkeys(figures, MOS_RATING)
        if any(value is None for value in figures.values()):
            raise ValueError(f"no voltages for {name}")
        violations += [f"{name} {key} {figures[key]:.3f} V over {limit} V" for key, limit in limits.items() if figures[key] > limit]
        if kind == "hbt" and figures["headroom"] < 5:
            # Vbe less the base-collector forward bias is Vce, taken where the junction is forward biased.
            here = figures["headroom"] - HEADROOM_V
            if margin is None or here < margin:
                margin, worst = here, name
    return len(violations), margin, violations, worst
