"""Top-plate capacitance of the extracted array to anything but the active units' bottom plates, in percent of Cdac."""

import argparse
import re
import sys
from pathlib import Path

AREA_F_PER_UM2 = 1.5e-15
EDGE_F_PER_UM = 40e-18
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3, "meg": 1e6, "g": 1e9}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumakg])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def carea_of(header):
    """cap_carea in F/um2 from the cornerCAP.lib section that a signoff header names; typical without one."""
    if header is None:
        return AREA_F_PER_UM2
    for line in Path(header).read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[1].endswith("cornerCAP.lib"):
            inside = False
            for entry in Path(words[1]).read_text().splitlines():
                parts = entry.split()
                if len(parts) >= 2 and parts[0].upper() == ".LIB":
                    inside = parts[1] == words[2]
                elif inside and entry.replace(" ", "").startswith(".paramcap_carea="):
                    expression = entry.split("=", 1)[1].strip()
                    # the model takes w and l in um (l/sf), so cap_carea is in F/um2; it is a plain product
                    value = 1.0
                    for factor in expression.split("*"):
                        value *= number(factor.strip())
                    return value
            raise NetlistError(f"no cap_carea in section {words[2]} of {words[1]}")
    raise NetlistError(f"{header} names no cornerCAP.lib section")


def lines_of(path, cell):
    text = Path(path).read_text()
    # join continuation lines
    text = re.sub(r"\n\+", " ", text)
    inside = False
    found = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
            ports = words[2:]
            if inside:
                yield ports
            continue
        if head == ".ends":
            inside = False
            continue
        if inside:
            yield words
    if not found:
        raise NetlistError(f"no subcircuit {cell} in {path}")


def measure(path, top="top", cell="cdac", carea=AREA_F_PER_UM2):
    units = []
    capacitors = []
    lines = lines_of(path, cell)
    next(lines)
    for words in lines:
        name = words[0].lower()
        if name.startswith("x") and "cap_cmim" in words:
            model = words.index("cap_cmim")
            nodes = words[1:model]
            params = dict(w.split("=", 1) for w in words[model + 1:] if "=" in w)
            w = number(params["w"]) * 1e6
            l = number(params["l"]) * 1e6
            m = number(params.get("m", "1"))
            units.append((nodes[0], nodes[1], m * (carea * w * l + EDGE_F_PER_UM * 2 * (w + l))))
        elif name.startswith("c") and len(words) >= 4:
            capacitors.append((words[1], words[2], number(words[3])))
    active = [unit for unit in units if unit[0] == top]
    if not active:
        raise NetlistError(f"no cap_cmim unit has its top plate on {top}")
    cdac = sum(unit[2] for unit in active)
    plates = {unit[1] for unit in active}
    by_net = {}
    for a, b, value in capacitors:
        if top not in (a, b) or a == b:
            continue
        other = b if a == top else a
        by_net[other] = by_net.get(other, 0.0) + value
    outside = {net: value for net, value in by_net.items() if net not in plates}
    return {
        "units": sum(1 for _ in active),
        "cdac_pf": cdac * 1e12,
        "top_parasitic_ff": sum(outside.values()) * 1e15,
        "top_parasitic_pct": 100 * sum(outside.values()) / cdac,
        "top_to_plates_ff": sum(value for net, value in by_net.items() if net in plates) * 1e15,
        "outside": outside,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--cell", default="cdac")
    parser.add_argument("--top", default="top")
    parser.add_argument("--header", help="the corner's header ($SIGNOFF_HEADER), for the MIM density")
    args = parser.parse_args(argv)
    try:
        carea = carea_of(args.header)
        result = measure(args.netlist, args.top, args.cell, carea)
    except (OSError, NetlistError, KeyError, StopIteration) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for net, value in sorted(result["outside"].items(), key=lambda item: -item[1]):
        print(f"* top to {net}: {value * 1e15:.3f} fF")
    print(f"cap_carea_ff_per_um2 = {carea * 1e15:.4g}")
    for key in ("units", "cdac_pf", "top_parasitic_ff", "top_parasitic_pct", "top_to_plates_ff"):
        print(f"{key} = {result[key]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
