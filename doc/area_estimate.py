#!/usr/bin/env python3
"""Area estimate of each analog block from its devices, scaled by the drawn divide-by-4."""
import argparse
import re
import sys
from pathlib import Path

# div4.area_um2 of `signoff run signoff/div4.toml` (extracted layout)
DRAWN_DIV4_UM2 = 7173.9

# the wiring top level and the coil model hold no kit devices of their own
NOT_BLOCKS = ("trock_analog", "coil")

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTORS = ("rppd",)
CAPACITORS = ("cap_cmim",)

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)


def number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    value = float(match.group(1))
    return value * SCALE[match.group(2).lower()] if match.group(2) else value


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments removed."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = raw.split("$", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation line with nothing before it")
            lines[-1] += " " + text[1:].strip()
        else:
            lines.append(text.strip())
    return lines


def devices(path):
    """Kit devices of the one subcircuit in a file, as (name, model, parameters)."""
    found, inside, subcircuits = [], False, 0
    for line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside, subcircuits = True, subcircuits + 1
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue

        # estimated wire loads stand until a block is drawn and take no area
        if keyword.startswith("cw"):
            continue
        if not keyword.startswith("x"):
            raise ValueError(f"{path}: {words[0]} is not a kit device")

        parameters = {}
        positional = []
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                try:
                    parameters[key.lower()] = number(value)
                except ValueError as error:
                    raise ValueError(f"{path}: {words[0]}: {error}") from None
            else:
                positional.append(word)
        model = positional[-1] if positional else ""
        if model not in MOS + RESISTORS + CAPACITORS:
            raise ValueError(f"{path}: {words[0]} uses {model or 'no model'}, which is not a known kit device")
        found.append((words[0], model, parameters))

    if subcircuits != 1:
        raise ValueError(f"{path}: {subcircuits} subcircuits where one is expected")
    if not found:
        raise ValueError(f"{path}: no kit devices")
    return found


def footprint(name, model, parameters):
    """Device footprint in um2: gate plus both junctions for a MOSFET, the body of a resistor or MIM."""
    needed = ("w", "l", "as", "ad") if model in MOS else ("w", "l")
    missing = [key for key in needed if key not in parameters]
    if missing:
        raise ValueError(f"{name}: no {', '.join(missing)}")
    area = parameters["w"] * parameters["l"]
    if model in MOS:
        area += parameters["as"] + parameters["ad"]
    if area <= 0:
        raise ValueError(f"{name}: footprint {area} is not positive")
    return area * 1e12


def block_sums(path):
    sums = {"mos": 0.0, "rppd": 0.0, "mim": 0.0, "devices": 0}
    for name, model, parameters in devices(path):
        kind = "mos" if model in MOS else "rppd" if model in RESISTORS else "mim"
        sums[kind] += footprint(name, model, parameters)
        sums["devices"] += 1
    return sums


def layout_factor(sums, drawn_um2):
    """Drawn area per um2 of MOSFET footprint, with the passives taken at their own body area."""
    spread = drawn_um2 - sums["mim"] - sums["rppd"]
    if spread <= 0 or sums["mos"] <= 0:
        raise ValueError(f"drawn area {drawn_um2} um2 does not cover the block's passives and MOSFETs")
    return spread / sums["mos"]


def estimate(sums, factor):
    return factor * sums["mos"] + sums["rppd"] + sums["mim"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="analog", help="folder of block subcircuits")
    parser.add_argument("--drawn", type=float, default=DRAWN_DIV4_UM2, help="drawn divide-by-4 area in um2")
    args = parser.parse_args(argv)

    files = sorted(path for path in Path(args.folder).glob("*.spice") if path.stem not in NOT_BLOCKS)
    if not any(path.stem == "div4" for path in files):
        raise SystemExit(f"{args.folder}: no div4.spice to scale by")
    sums = {path.stem: block_sums(path) for path in files}
    factor = layout_factor(sums["div4"], args.drawn)

    print(f"layout factor {factor:.2f} from the drawn divide-by-4 ({args.drawn} um2)")
    print("| Block | Devices | MOSFET footprint (um2) | rppd body (um2) | MIM plates (um2) | Estimate (um2) |")
    print("|---|---|---|---|---|---|")
    total = 0.0
    for block, block_sum in sums.items():
        area = args.drawn if block == "div4" else estimate(block_sum, factor)
        total += area
        print(f"| {block} | {block_sum['devices']} | {block_sum['mos']:.0f} | {block_sum['rppd']:.0f} "
              f"| {block_sum['mim']:.0f} | {area:.0f} |")
    print(f"| total | | | | | {total:.0f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"area estimate failed: {error}", file=sys.stderr)
        sys.exit(1)
