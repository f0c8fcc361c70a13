"""The drawn cells' simulation netlists: Magic's extraction with each multi-finger MOS joined into one device.

Magic extracts every finger of a drawn device as a MOS of its own (the stage's 64 um starving PMOS is eight
of 8 um), so the extracted stage holds 104 transistors where the schematic has 36, and a simulation of the
array would take three times as long. The fingers of one device share all four nets, the model, L and the
finger width W; this joins each such group into one device of the kit's form, as the schematic writes it:

    w  = n * W,   ng = n * ng_finger,   ad = sum ad_i,   as = sum as_i,   pd = sum pd_i,   ps = sum ps_i

A finger extracted with drain and source the other way round adds its ad to as (and pd to ps): the kit's
model takes the areas as given whenever as is set, so the sums are the drawn diffusion. Every other line
(capacitors, MIM caps, the .subckt lines) is copied as it is. The result is written with a first line saying
it is generated and by what; the sign-off takes it through the cell's `extracted` key, and matches it
against the schematic there.

    python3 -m clivern.pex build/extracted/vdl_stage.spice build/pex/vdl_stage.spice
"""

import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
_UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(ValueError):
    """A line of the extracted netlist that this reading does not understand."""


def value(text):
    """A SPICE number with an optional scale letter (f p n u m) as a float."""
    found = _NUMBER.match(text.strip())
    if not found:
        raise NetlistError(f"not a number: {text!r}")
    return float(found[1]) * _UNITS[found[2]]


def parse_mos(line):
    """(name, [d, g, s, b], model, {param: text}) of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS or not fields[0][0] in "xX":
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"a MOS parameter without '=': {field!r} in {line!r}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l"):
        if key not in params:
            raise NetlistError(f"a MOS line without {key}: {line!r}")
    return fields[0], fields[1:5], fields[5], params


def merge(lines):
    """The netlist's lines with the fingers of each device joined (see the module's docstring)."""
    groups, out = {}, []
    for line in lines:
        if line.startswith("+"):
            raise NetlistError("continuation lines are not read here: " + line)
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        name, (d, g, s, b), model, params = mos
        key = (model, g, b, frozenset((d, s)), round(value(params["l"]) * 1e9, 3),
               round(value(params["w"]) / int(params.get("ng", "1")) * 1e9, 3))
        if key not in groups:
            groups[key] = {"name": name, "d": d, "s": s, "g": g, "b": b, "model": model, "l": params["l"],
                           "w": 0.0, "ng": 0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "rest": {}}
            out.append(key)
        group = groups[key]
        swapped = d != group["d"]
        group["w"] += value(params["w"])
        group["ng"] += int(params.get("ng", "1"))
        for area, other in (("ad", "as"), ("pd", "ps")):
            here, there = (other, area) if swapped else (area, other)
            group[here] += value(params.get(area, "0"))
            group[there] += value(params.get(other, "0"))
        for key_, text in params.items():
            if key_ not in ("w", "l", "ng", "ad", "as", "pd", "ps"):
                if group["rest"].setdefault(key_, text) != text:
                    raise NetlistError(f"{name}: {key_}={text} differs from the other fingers of {group['name']}")
    result = []
    for item in out:
        if isinstance(item, tuple):
            g = groups[item]
            rest = " ".join(f"{k}={v}" for k, v in g["rest"].items())
            result.append(f"{g['name']} {g['d']} {g['g']} {g['s']} {g['b']} {g['model']} w={g['w'] * 1e6:.6g}u l={g['l']} "
                          f"ng={g['ng']} ad={g['ad'] * 1e12:.6g}p as={g['as'] * 1e12:.6g}p pd={g['pd'] * 1e6:.6g}u "
                          f"ps={g['ps'] * 1e6:.6g}u" + (f" {rest}" if rest else ""))
        else:
            result.append(item)
    return result


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m clivern.pex MAGIC_EXTRACTION OUT", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source}: no .subckt line")
    merged = merge(lines)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* generated by clivern.pex from {source} (Magic's extraction, each device's fingers joined)\n"
                      + "\n".join(merged) + "\n")
    before = sum(parse_mos(line) is not None for line in lines)
    after = sum(parse_mos(line) is not None for line in merged)
    print(f"{target}: {before} extracted fingers joined into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
