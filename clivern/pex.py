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

With `--names SCHEMATIC` each device takes its schematic name and size instead (see named()), for a drawn block
whose benches probe its devices by name (tdc_bias).
"""

import re
import sys
from collections import defaultdict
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


def named(lines, schematic):
    """The joined devices given the schematic's names and sizes, for benches that probe a device by its name
    (bias_op's @n.xb.xmr...). The sign-off's extraction carries the schematic's net names, so a device is known
    by its model, gate, bulk, the pair of drain and source nets and L. Each such group of the extraction becomes
    the schematic's devices of that group, each with its own W and ng (unit instances drawn as fingers of one
    row come apart again, each with a mismatch draw of its own, as on the sheet) and a share of the group's drawn
    diffusion in proportion to its W. A group whose total W differs from the sheet's by over 1%, or that the
    sheet does not have, raises NetlistError."""
    def key(model, d, g, s, b, l):
        return (model, g, b, frozenset((d, s)), round(value(l) * 1e9, 3))
    sheet = defaultdict(list)
    for line in schematic:
        mos = parse_mos(line)
        if mos:
            name, (d, g, s_, b), model, params = mos
            sheet[key(model, d, g, s_, b, params["l"])].append((name, d, s_, params))
    found, out = defaultdict(list), []
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        name, (d, g, s_, b), model, params = mos
        k = key(model, d, g, s_, b, params["l"])
        if k not in found:
            out.append(k)
        found[k].append((d, s_, params))
    result = []
    for item in out:
        if not isinstance(item, tuple):
            result.append(item)
            continue
        model, g, b, ends, _ = item
        if item not in sheet:
            raise NetlistError(f"a {model} on gate {g} between {sorted(ends)} that the schematic does not have")
        area, perim, width = defaultdict(float), defaultdict(float), 0.0
        for d, s_, params in found[item]:
            width += value(params["w"])
            for net, a, p in ((d, "ad", "pd"), (s_, "as", "ps")):
                area[net] += value(params.get(a, "0"))
                perim[net] += value(params.get(p, "0"))
        total = sum(value(params["w"]) for _, _, _, params in sheet[item])
        if abs(width - total) > 0.01 * total:
            raise NetlistError(f"{model} on gate {g}: {width * 1e6:.4g} um drawn against {total * 1e6:.4g} um on the sheet")
        rest = {k_: v for k_, v in found[item][0][2].items() if k_ not in ("w", "l", "ng", "m", "ad", "as", "pd", "ps")}
        for name, d, s_, params in sheet[item]:
            share = value(params["w"]) / total / (2 if d == s_ else 1)
            extra = " ".join(f"{k_}={v}" for k_, v in rest.items())
            result.append(f"{name} {d} {g} {s_} {b} {model} w={params['w']} l={params['l']} ng={params.get('ng', '1')} "
                          f"ad={area[d] * share * 1e12:.6g}p as={area[s_] * share * 1e12:.6g}p "
                          f"pd={perim[d] * share * 1e6:.6g}u ps={perim[s_] * share * 1e6:.6g}u" + (f" {extra}" if extra else ""))
    return result


def main(argv):
    names = None
    if len(argv) == 5 and argv[3] == "--names":
        names, argv = Path(argv[4]), argv[:3]
    if len(argv) != 3:
        print("usage: python3 -m clivern.pex MAGIC_EXTRACTION OUT [--names SCHEMATIC]", file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    lines = source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source}: no .subckt line")
    merged = named(lines, names.read_text().splitlines()) if names else merge(lines)
    target.parent.mkdir(parents=True, exist_ok=True)
    how = f"each device named and sized as in {names}" if names else "each device's fingers joined"
    target.write_text(f"* generated by clivern.pex from {source} (Magic's extraction, {how})\n"
                      + "\n".join(merged) + "\n")
    before = sum(parse_mos(line) is not None for line in lines)
    after = sum(parse_mos(line) is not None for line in merged)
    print(f"{target}: {before} extracted fingers joined into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
