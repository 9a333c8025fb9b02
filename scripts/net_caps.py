#!/usr/bin/env python3
"""Net capacitance of the drawn legs against the wire-load reservations."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Wire-load rule and the feed that stays at the top level
FF_PER_UM = 0.15
FF_PER_VIA = 0.5
FEED_LENGTH = 100
FEED_VIAS = 2
SUPPLIES = {"VDDIO", "VSSD", "VSSA"}

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-z]*$", re.IGNORECASE)


class NetCapError(ValueError):
    pass


def number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetCapError(f"{where}: cannot read '{text}' as a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    return value


def logical_lines(path):
    # Join continuation lines and drop comments
    lines = []
    for number_, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = raw.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetCapError(f"{path}:{number_}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number_, text))
    return lines


def read_extracted(path, cell="legs"):
    """Ports of the cell and the total capacitance of each net, in fF."""
    ports = None
    totals = {}
    inside = False
    for line, text in logical_lines(path):
        fields = text.split()
        keyword = fields[0].lower()
        where = f"{path}:{line}"
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            if inside:
                ports = fields[2:]
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(fields) != 4:
            raise NetCapError(f"{where}: a capacitor needs two nets and a value: '{text}'")
        value = number(fields[3], where) * 1e15
        if value < 0:
            raise NetCapError(f"{where}: negative capacitance")
        for net in fields[1:3]:
            totals[net] = totals.get(net, 0.0) + value
    if ports is None:
        raise NetCapError(f"{path}: no subcircuit {cell}")
    return ports, totals


def read_ports(path, cell="legs"):
    for _, text in logical_lines(path):
        fields = text.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            return fields[2:]
    raise NetCapError(f"{path}: no subcircuit {cell}")


def read_block_loads(path, ports):
    """In-block wire loads of a legs_wireload subcircuit, whose ports carry the block's net names."""
    reserved = {}
    inside = False
    for line, text in logical_lines(path):
        fields = text.split()
        keyword = fields[0].lower()
        where = f"{path}:{line}"
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == "legs_wireload"
            continue
        if keyword == ".ends":
            inside = False
            continue
        if inside and keyword.startswith("x"):
            params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            if "length" not in params or "vias" not in params:
                raise NetCapError(f"{where}: wire load without length and vias")
            if fields[1] not in ports:
                raise NetCapError(f"{where}: {fields[1]} is no port of legs")
            reserved[fields[1]] = (number(params["length"], where), number(params["vias"], where))
    return reserved


def read_reservations(path, ports, cell="legs"):
    """In-block part of each wire load: net of the block -> (length, vias)."""
    text = Path(path).read_text()
    if ".subckt legs_wireload" in text:
        return read_block_loads(path, ports)

    # Top-level loads keep a feed to the block edge, the rest lies inside
    mapping = None
    loads = []
    for line, text in logical_lines(path):
        fields = text.split()
        where = f"{path}:{line}"
        if not fields[0].lower().startswith("x"):
            continue
        master = [field for field in fields[1:] if "=" not in field][-1]
        if master == cell:
            nets = [field for field in fields[1:] if "=" not in field][:-1]
            if len(nets) != len(ports):
                raise NetCapError(f"{where}: {len(nets)} nets on {cell}, which has {len(ports)} ports")
            mapping = dict(zip(nets, ports))
        elif master == "wireload":
            params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
            if "length" not in params or "vias" not in params:
                raise NetCapError(f"{where}: wire load without length and vias")
            loads.append((fields[1], number(params["length"], where), number(params["vias"], where)))
    if mapping is None:
        raise NetCapError(f"{path}: no instance of {cell}")
    reserved = {}
    for net, length, vias in loads:
        if net in mapping:
            reserved[mapping[net]] = (max(length - FEED_LENGTH, 0), max(vias - FEED_VIAS, 0))
    return reserved


def table(extracted, reservations, legs):
    ports, totals = read_extracted(extracted)
    schematic_ports = read_ports(legs)
    if ports != schematic_ports:
        raise NetCapError(f"{extracted}: ports differ from {legs}")
    reserved = read_reservations(reservations, schematic_ports)
    rows = []
    for net in ports:
        if net not in totals:
            raise NetCapError(f"{extracted}: net {net} has no capacitance")
        length, vias = reserved.get(net, (0, 0))
        rest = FF_PER_UM * length + FF_PER_VIA * vias
        if net in SUPPLIES:
            status = "supply"
        elif rest == 0:
            status = "unreserved"
        elif totals[net] > rest:
            status = "exceeds"
        else:
            status = "within"
        rows.append({"net": net, "length": length, "vias": vias, "reserved_ff": rest,
                     "extracted_ff": totals[net], "status": status})
    return rows


def render(rows):
    header = ("Net", "Length in block (um)", "Vias in block", "Reserved (fF)", "Extracted (fF)", "Status")
    body = [(row["net"], f"{row['length']:g}", f"{row['vias']:g}", f"{row['reserved_ff']:.1f}",
             f"{row['extracted_ff']:.1f}", row["status"]) for row in rows]
    widths = [max(len(item[column]) for item in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(item, widths)).rstrip() for item in body]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default=ROOT / "build" / "extracted" / "legs.spice")
    block_loads = ROOT / "ip" / "legs_wireload.spice"
    parser.add_argument("--reservations", default=block_loads if block_loads.exists() else ROOT / "ip" / "zq_driver.spice",
                        help="legs_wireload subcircuit, or the top level with its feeds")
    parser.add_argument("--legs", default=ROOT / "ip" / "legs.spice")
    parser.add_argument("--output")
    args = parser.parse_args(argv)

    print(f"net_caps: reading {args.extracted} and {args.reservations}", file=sys.stderr)
    try:
        rows = table(args.extracted, args.reservations, args.legs)
    except (OSError, NetCapError) as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 1
    text = render(rows)
    if args.output:
        Path(args.output).write_text(text)
        print(f"net_caps: wrote {args.output}", file=sys.stderr)
    else:
        sys.stdout.write(text)
    over = [row["net"] for row in rows if row["status"] == "exceeds"]
    print(f"net_caps: {len(rows)} nets, {len(over)} over their reservation: {' '.join(over) or 'none'}",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
