"""The datasheet's plots, drawn from one sign-off run folder (docs/datasheet.md, Figures).

    python3 docs/plots.py RUNFOLDER [--run TEXT] [--out DIR]

RUNFOLDER is a build/signoff/clivern folder left by `signoff run signoff/clivern.toml` or `signoff sim`; its
benches' run folders are RUNFOLDER/spec/BENCH/CORNER[_sample_N]. --run names the run that made it (the
command and commit), and is written on each plot and in its metadata; the default is the folder's path.
Writes into DIR (default: this script's folder, docs/):

    transfer_tt.png       code against interval: the conv bench's conversions at tt (RUNFOLDER/spec/conv/tt/
                          command.log), the ideal code T / 12 ps and the converter's own end-point line
                          code = (T - T_1) / LSB_c + 1/2,  LSB_c = (T_40 - T_1) / 39
    lsb_trim.png          LSB against each trim code, the other chain at its chosen code, every corner found:
                          LSB(cs, cp) = t1(cs) - t2(cp) from the lsb bench's slice delays (RUNFOLDER/spec/lsb/
                          CORNER/command.log), and the array's LSB at the chosen pair
    model_linearity.png   DNL and INL of the model's instances at each corner found (RUNFOLDER/spec/model/
                          CORNER[_sample_N]/model_result.npz: arrays dnl, inl, instances x codes, in LSB;
                          dnl_desc and inl_desc drawn too where present)

Each plot says where its figures come from: the cells that a transistor bench simulated extracted or as
schematics (read from that run folder's cells.spice), or the model. A plot whose input is missing, a
printed line that is not understood, or a figure that is not there is an error: the other plots are still
drawn, each error is printed, and the script exits 1. Each PNG must stay under 100 kB.
Reads the run; judges nothing (the sign-off judges the rows).
"""

import argparse
import io
import math
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402  (after the backend is chosen)
from PIL import Image  # noqa: E402  (Pillow: matplotlib's own dependency)
from PIL.PngImagePlugin import PngInfo  # noqa: E402

LSB_PS = 12.0                      # the specification's LSB
RANGE_PS = 420.0                   # the specification's range
LSB_LIMITS_PS = (10.5, 13.5)       # row lsb
DNL_LIMIT = 1.0                    # row dnl_yield: |DNL| below 1 LSB
INL_LIMIT = 2.0                    # row inl_yield: |INL| within 2 LSB
INL_STRETCH = 1.0                  # stretch row inl1_yield
STAGES = 40
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
MAX_BYTES = 100_000
DPI = 100
PALETTE = 64                       # colours of a saved PNG: keeps each under MAX_BYTES
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^(\w+) = ({NUMBER})$")
LIST_LINE = re.compile(r"^(t1 by trim_s code 0\.\.15|t2 by trim_p code 0\.\.15|thresholds T_1\.\.T_40) \(ps\): (.*)$")


class PlotError(Exception):
    """A plot that cannot be drawn: its input is missing, not understood or incomplete."""


def read_printed(path):
    """The figures a command bench printed: ({name: value}, {list title: values}). Every line must be
    'name = number' or one of the lsb bench's code lists; anything else (an 'error:' line among them)
    is an error, as is a name printed twice."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    figures, lists = {}, {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        found = FIGURE_LINE.match(line)
        listed = LIST_LINE.match(line)
        if found:
            name, value = found.group(1), float(found.group(2))
            if name in figures:
                raise PlotError(f"{path}:{number}: {name} printed twice")
            figures[name] = value
        elif listed:
            try:
                values = [float(word) for word in listed.group(2).split()]
            except ValueError:
                raise PlotError(f"{path}:{number}: a value of '{listed.group(1)}' is not a number") from None
            lists[listed.group(1).split()[0]] = np.array(values)
        else:
            raise PlotError(f"{path}:{number}: line not understood: {line[:80]}")
    return figures, lists


def need(figures, name, path):
    if name not in figures or not math.isfinite(figures[name]):
        raise PlotError(f"{path}: no figure {name}")
    return figures[name]


def cell_sources(folder):
    """{cell: 'extracted' or 'schematic'} of the cells a bench's run simulated, from its cells.spice, where
    the sign-off heads each cell with '* NAME' and an extraction with '* NAME, extracted ...'."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no such file (which netlists the run simulated is unknown)")
    sources, heading = {}, []
    for line in path.read_text().splitlines():
        if line.startswith("*"):
            heading.append(line[1:].strip())
        elif line.lower().startswith(".subckt"):
            name = line.split()[1]
            said = [text for text in heading if text.split(",")[0].strip() == name]
            sources[name] = "extracted" if any("extracted" in text for text in said) else "schematic"
            heading = []
        elif line.strip():
            heading = []
    if not sources:
        raise PlotError(f"{path}: no cell found")
    return sources


def source_text(sources):
    extracted = sorted(name for name, kind in sources.items() if kind == "extracted")
    schematic = sorted(name for name, kind in sources.items() if kind == "schematic")
    parts = []
    if extracted:
        parts.append("extracted layout: " + ", ".join(extracted))
    if schematic:
        parts.append("schematic: " + ", ".join(schematic))
    return "; ".join(parts)


def corner_folders(root, bench):
    """[(corner, sample or None, folder)] of a bench's run folders, in the corners' order."""
    base = Path(root) / "spec" / bench
    if not base.is_dir():
        return []
    found = []
    for folder in base.iterdir():
        match = re.fullmatch(r"(\w+?)(?:_sample_(\d+))?", folder.name)
        if folder.is_dir() and match and match.group(1) in CORNERS:
            sample = int(match.group(2)) if match.group(2) else None
            found.append((match.group(1), sample, folder))
    return sorted(found, key=lambda item: (CORNERS.index(item[0]), item[1] or 0))


def save(figure, path, run, about):
    """Write a PNG whose metadata says it is generated, by what and from which run, in a palette of at most
    PALETTE colours (matplotlib's own image, through Pillow, which matplotlib itself needs); refuse a large one."""
    text = f"Generated by docs/plots.py from {run}; do not edit. {about}"
    drawn = io.BytesIO()
    figure.savefig(drawn, format="png", dpi=DPI)
    plt.close(figure)
    drawn.seek(0)
    image = Image.open(drawn).convert("RGB").quantize(colors=PALETTE, method=Image.Quantize.MEDIANCUT)
    info = PngInfo()
    for key, value in (("Title", path.stem), ("Description", text), ("Source", run), ("Software", "docs/plots.py")):
        info.add_text(key, value)
    image.save(path, format="PNG", optimize=True, pnginfo=info)
    size = path.stat().st_size
    if size >= MAX_BYTES:
        path.unlink()
        raise PlotError(f"{path}: {size} bytes, over the {MAX_BYTES} allowed (not kept)")
    return size


def footer(figure, lines):
    figure.text(0.01, 0.005, "\n".join(lines), fontsize=6.5, color="0.3", va="bottom", ha="left")


def plot_transfer(root, out, run):
    """Code against interval at tt, with the ideal code and the converter's own end-point line."""
    folder = Path(root) / "spec" / "conv" / "tt"
    path = folder / "command.log"
    figures, _ = read_printed(path)
    sources = cell_sources(folder)
    count = 0
    while f"conversion_{count}_t_ps" in figures:
        count += 1
    if count == 0:
        raise PlotError(f"{path}: no conversion printed")
    t = np.array([need(figures, f"conversion_{n}_t_ps", path) for n in range(count)])
    code = np.array([need(figures, f"conversion_{n}_code", path) for n in range(count)])
    t_1, t_40 = need(figures, "t_1_ps", path), need(figures, "t_40_ps", path)
    line_lsb = need(figures, "line_lsb_ps", path)
    near = sorted({int(m.group(1)) for name in figures for m in [re.fullmatch(r"near_(\d+)_t_ps", name)] if m})
    near_t = np.array([need(figures, f"near_{k}_t_ps", path) for k in near])
    near_code = np.array([need(figures, f"near_{k}_code", path) for k in near])

    sweep = np.linspace(-10, max(RANGE_PS, t_40) + 20, 2000)
    ideal = np.clip(np.floor(sweep / LSB_PS + 0.5), 0, STAGES)          # mid-tread, code = round(T / 12 ps)
    line = np.clip((sweep - t_1) / line_lsb + 0.5, 0, STAGES)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1.4]})
    top.plot(sweep, ideal, color="0.6", lw=1, label="ideal: round(T / 12 ps)")
    top.plot(sweep, line, color="tab:blue", lw=0.8, ls="--",
             label=f"own end-point line: T_1 {t_1:.2f} ps, LSB {line_lsb:.3f} ps")
    top.plot(t, code, "o", ms=3.5, color="tab:red", label=f"code, {count} intervals")
    if near:
        top.plot(near_t, near_code, "s", ms=3.5, mfc="none", color="tab:green",
                 label="near cases (stages " + ", ".join(map(str, near)) + ")")
    top.set_ylabel("code")
    top.set_ylim(-1, STAGES + 1)
    top.grid(lw=0.3)
    top.legend(fontsize=7, loc="upper left")
    top.set_title("clivern transfer at tt (1.2 V, 27 C), conv bench", fontsize=9)
    error = code - t / LSB_PS
    bottom.axhline(1, color="k", lw=0.6, ls=":")
    bottom.axhline(-1, color="k", lw=0.6, ls=":")
    bottom.plot(t, error, "o-", ms=3, lw=0.6, color="tab:red", label="code - T / 12 ps")
    inside = t <= t_40 + line_lsb / 2
    bottom.plot(t[inside], code[inside] - ((t[inside] - t_1) / line_lsb + 0.5), "^-", ms=3, lw=0.6,
                color="tab:blue", label="code - own line")
    bottom.set_ylabel("error (LSB)")
    bottom.set_xlabel("interval T, stop after start (ps)")
    bottom.set_ylim(-1.5, 1.5)
    bottom.grid(lw=0.3)
    bottom.legend(fontsize=7, loc="lower left", ncol=2)
    footer(figure, [f"whole circuit ({source_text(sources)}; encoder RTL in d_cosim)",
                    f"run: {run}, corner tt; generated by docs/plots.py"])
    figure.tight_layout(rect=(0, 0.045, 1, 1))
    target = Path(out) / "transfer_tt.png"
    size = save(figure, target, run, "Code against interval, conv bench at tt.")
    worst = int(np.argmax(np.abs(error)))
    return target, size, [f"{count} conversions at tt; worst |code - T/12 ps| {abs(error[worst]):.4f} LSB at "
                          f"T = {t[worst]:.1f} ps (code {code[worst]:.0f}); own line T_1 {t_1:.3f} ps, "
                          f"T_40 {t_40:.3f} ps, LSB {line_lsb:.4f} ps"]


def plot_lsb_trim(root, out, run):
    """LSB of the slice against each chain's trim code, the other chain at its chosen code, every corner."""
    found = [(corner, folder) for corner, sample, folder in corner_folders(root, "lsb") if sample is None]
    if not found:
        raise PlotError(f"{Path(root) / 'spec' / 'lsb'}: no run folder of the lsb bench")
    figure, (coarse, fine) = plt.subplots(1, 2, figsize=(7.6, 4.0))
    codes = np.arange(16)
    said, sources = [], {}
    for number, (corner, folder) in enumerate(found):
        path = folder / "command.log"
        figures, lists = read_printed(path)
        sources.update(cell_sources(folder))
        for title in ("t1", "t2"):
            if title not in lists or lists[title].size != 16:
                raise PlotError(f"{path}: no list of {title} by trim code 0..15")
        t1, t2 = lists["t1"], lists["t2"]
        cs, cp = int(need(figures, "trim_s", path)), int(need(figures, "trim_p", path))
        array_lsb = need(figures, "lsb_ps", path)
        colour = f"C{number}"
        coarse.plot(codes, t1 - t2[cp], "o-", ms=2.5, lw=0.8, color=colour, label=f"{corner} (trim_p {cp})")
        fine.plot(codes, t1[cs] - t2, "o-", ms=2.5, lw=0.8, color=colour, label=f"{corner} (trim_s {cs})")
        for axis, code in ((coarse, cs), (fine, cp)):
            axis.plot([code], [array_lsb], "x", ms=6, color=colour)
        said.append(f"{corner}: pair ({cs}, {cp}), slice LSB {t1[cs] - t2[cp]:.3f} ps, array LSB {array_lsb:.3f} ps; "
                    f"coarse step {np.mean(-np.diff(t1)):.3f} ps, fine step {np.mean(-np.diff(t2)):.3f} ps on average")
    for axis, title in ((coarse, "coarse: trim_s (start chain)"), (fine, "fine: trim_p (stop chain)")):
        axis.axhspan(*LSB_LIMITS_PS, color="0.92", zorder=0)
        axis.axhline(LSB_PS, color="0.4", lw=0.6, ls="--")
        axis.set_xlabel("trim code")
        axis.set_title(title, fontsize=9)
        axis.set_xticks(range(0, 16, 3))
        axis.grid(lw=0.3)
    coarse.set_ylabel("LSB = t1 - t2 (ps)")
    fine.set_ylabel("LSB = t1 - t2 (ps)")
    coarse.legend(fontsize=6.5, loc="upper right")
    fine.legend(fontsize=6.5, loc="upper left")
    footer(figure, ["lines: three-stage slice, stop 1000 ps late; x: whole array at the chosen pair; "
                    "band: row lsb, 10.5 to 13.5 ps",
                    source_text(sources),
                    f"run: {run}, lsb bench at each corner; generated by docs/plots.py"])
    figure.tight_layout(rect=(0, 0.09, 1, 1))
    target = Path(out) / "lsb_trim.png"
    return target, save(figure, target, run, "LSB against trim code, lsb bench, every corner."), said


def read_model(path):
    """dnl, inl (and dnl_desc, inl_desc where present) of one model run: 2-D, instances x codes, finite."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with np.load(path, allow_pickle=False) as data:
        arrays = {}
        for name in ("dnl", "inl", "dnl_desc", "inl_desc"):
            if name not in data.files:
                if name in ("dnl", "inl"):
                    raise PlotError(f"{path}: no array {name}")
                continue
            value = np.asarray(data[name], dtype=float)
            if value.ndim != 2 or value.shape[0] < 1 or not np.all(np.isfinite(value)):
                raise PlotError(f"{path}: {name} is not a finite instances x codes array (shape {value.shape})")
            arrays[name] = value
        sigmas = data["sigmas"] if "sigmas" in data.files else None
    return arrays, sigmas


def band(axis, values, colour, label, style="-"):
    """Median, the 0.5 and 99.5 percentiles, and the extremes over the instances, against the code."""
    x = np.arange(1, values.shape[1] + 1)
    low, middle, high = np.percentile(values, [0.5, 50, 99.5], axis=0)
    axis.fill_between(x, low, high, color=colour, alpha=0.25, lw=0)
    axis.plot(x, middle, style, color=colour, lw=0.8, label=label)
    axis.plot(x, values.min(axis=0), style, color=colour, lw=0.4)
    axis.plot(x, values.max(axis=0), style, color=colour, lw=0.4)


def plot_model(root, out, run):
    """DNL and INL of the model's instances at each corner found, every sample of a corner pooled."""
    base = Path(root) / "spec" / "model"
    # the instances exist in the mismatch-sample runs only; a nominal run measures the parameters and the array
    runs = [(corner, sample, folder) for corner, sample, folder in corner_folders(root, "model") if sample is not None]
    if not runs:
        raise PlotError(f"{base}/CORNER[_sample_N]/model_result.npz: no such file (the model bench has not run)")
    pooled, said = {}, []
    for corner, sample, folder in runs:
        arrays, sigmas = read_model(folder / "model_result.npz")
        pooled.setdefault(corner, []).append(arrays)
        said.append(f"{folder.name}: {arrays['dnl'].shape[0]} instances, {arrays['dnl'].shape[1]} DNL and "
                    f"{arrays['inl'].shape[1]} INL codes" + ("" if sigmas is None else f"; sigmas {sigmas.tolist()}"))
    corners = [corner for corner in CORNERS if corner in pooled]
    figure, axes = plt.subplots(2, len(corners), figsize=(2.2 * len(corners) + 1.2, 4.6), sharey="row", squeeze=False)
    for column, corner in enumerate(corners):
        for row, (name, limit) in enumerate((("dnl", DNL_LIMIT), ("inl", INL_LIMIT))):
            axis = axes[row][column]
            values = np.vstack([arrays[name] for arrays in pooled[corner]])
            band(axis, values, "tab:red", f"{name.upper()}, {values.shape[0]} instances")
            descending = [arrays[name + "_desc"] for arrays in pooled[corner] if name + "_desc" in arrays]
            if descending:
                band(axis, np.vstack(descending), "tab:blue", f"{name.upper()} descending", style="--")
            for level in (limit, -limit):
                axis.axhline(level, color="k", lw=0.6, ls=":")
            if name == "inl":
                for level in (INL_STRETCH, -INL_STRETCH):
                    axis.axhline(level, color="0.5", lw=0.5, ls="-.")
            axis.grid(lw=0.3)
            axis.tick_params(labelsize=7)
            if row == 0:
                axis.set_title(corner, fontsize=9)
            else:
                axis.set_xlabel("code", fontsize=8)
            if column == 0:
                axis.set_ylabel(f"{name.upper()} (LSB)", fontsize=8)
                axis.legend(fontsize=6, loc="lower left")
    footer(figure, ["model: median (line), 0.5 to 99.5 percentiles (band), extremes (thin); limits dotted "
                    "(DNL 1 LSB, INL 2 LSB), INL stretch 1 LSB dash-dot",
                    f"run: {run}, model bench; generated by docs/plots.py"])
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    target = Path(out) / "model_linearity.png"
    return target, save(figure, target, run, "DNL and INL of the model's instances, model bench."), said


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from one sign-off run folder.")
    parser.add_argument("runfolder", type=Path, help="a build/signoff/clivern folder")
    parser.add_argument("--run", help="the run that made the folder (command and commit), written on each plot")
    parser.add_argument("--out", type=Path, default=Path(__file__).resolve().parent, help="where the PNGs go")
    args = parser.parse_args(argv)
    if not (args.runfolder / "spec").is_dir():
        print(f"error: {args.runfolder / 'spec'}: no such folder (not a sign-off run folder)")
        return 1
    run = args.run or str(args.runfolder)
    failed = 0
    for plot, name in ((plot_transfer, "transfer_tt.png"), (plot_lsb_trim, "lsb_trim.png"),
                       (plot_model, "model_linearity.png")):
        try:
            target, size, said = plot(args.runfolder, args.out, run)
        except PlotError as error:
            failed += 1
            print(f"error: {plot.__name__}: {error}")
            if (args.out / name).exists():
                print(f"    {args.out / name} is an earlier run's, left as it was")
            continue
        print(f"wrote {target} ({size} bytes)")
        for line in said:
            print(f"    {line}")
    if failed:
        print(f"{failed} plot(s) not drawn")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
