# ==============================================================================
#  datasheet.py    Datasheet of ota_miller and flf_stage1 from the record
# ==============================================================================

import argparse
import difflib
import os
import sys
import textwrap

from . import measured, model
from ..blocks import ota

OUT = os.path.join("doc", "datasheet.rst")
PLOTS = "datasheet"
GDS = os.path.join("build", "gds", "{cell}.gds")
GENERATOR = (".. written by python -m glelayout.datasheet from design/measured.toml, design/ota_miller_model.toml"
             " and design/ota_miller.toml; do not edit")

# plot size in inches at 100 dpi, and the picture size in pixels
PLOT_SIZE = (6.0, 3.4)
PICTURE_SIZE = (480, 600)

# the blocks first, then the primitives as the configuration lists them
CELLS = ("ota_miller", "flf_stage1", "diffpair_interdigitated", "diffpair_centroid", "diffpair_centroid_pfet",
         "mos_nfet", "mos_pfet", "mirror_cascode", "mirror_cascode_pfet", "resistor_array", "mim_array")

PARAMETER_TEXT = {
    "gain":          ("differential DC gain", "V/V"),
    "pole1_hz":      ("dominant pole", "Hz"),
    "pole2_hz":      ("second pole", "Hz"),
    "zero_tau":      ("zero time constant, negative in the right half plane", "s"),
    "cm_gain":       ("common-mode loop DC gain", "V/V"),
    "cm_pole1_hz":   ("common-mode loop first pole", "Hz"),
    "cm_pole2_hz":   ("common-mode loop second pole", "Hz"),
    "cm_zero_tau":   ("common-mode loop zero time constant", "s"),
    "cin":           ("input capacitance, each input to vss", "F"),
    "margin_low":    ("lowest output above vss", "V"),
    "margin_high":   ("highest output below vdd", "V"),
    "noise_white":   ("input noise, white part", "V2/Hz"),
    "noise_flicker": ("input noise, flicker part at 1 Hz", "V2/Hz"),
    "flicker_exp":   ("flicker noise exponent", ""),
    "supply":        ("current from vdd, bias reference excluded", "A"),
}


class DatasheetError(ValueError):
    pass


# ------------------------------------------------------------------------------
#  Text helpers
# ------------------------------------------------------------------------------

def figure(value):
    return f"{value:.5g}"


def para(*sentences):
    """One paragraph, wrapped at 88 columns, then a blank line."""
    return textwrap.wrap(" ".join(sentences), 88, break_long_words=False, break_on_hyphens=False) + [""]


def heading(text, rule, over=False):
    line = rule * len(text)
    return ([line] if over else []) + [text, line, ""]


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        for k, cell in enumerate(row):
            lines.append(("   * - " if k == 0 else "     - ") + str(cell))
    return lines + [""]


def limit_text(row):
    return f"at least {figure(row['min'])}" if "min" in row else f"at most {figure(row['max'])}"


def image(name, alt):
    return [f".. image:: {PLOTS}/{name}", f"   :alt: {alt}", ""]


# ------------------------------------------------------------------------------
#  Sections
# ------------------------------------------------------------------------------

def specification(record):
    run = record["run"]
    lines = heading("1 Specification", "=")
    lines += para(f"Every row of the specification is judged by ``{run['command']}`` on the extracted",
                  "netlists at each of its corner points. The run behind this datasheet ended",
                  f"SIGNOFF {run['verdict']}. The worst figure of each row, the corner point where it",
                  "occurs and its margin to the limit are given in the following table. A negative",
                  "margin marks a missed row, which stands in the pending list with that figure.")
    rows = [[f"``{row['name']}``: {row['about']}", f"{limit_text(row)} {row['unit']}",
             f"{figure(row['worst'])} {row['unit']}", row["where"], figure(row["margin"]), row["status"]]
            for row in record["row"]]
    return lines + list_table(["Row", "Limit", "Worst", "Point", "Margin", "Status"], rows,
                              [34, 14, 14, 16, 10, 8])


def extraction(record):
    units = {row["name"]: row["unit"] for row in record["row"]}
    lines = heading("2 Before and after extraction", "=")
    lines += para(f"The schematic figures come from ``{record['schematic']['command']}``, which runs",
                  "every bench on the schematics at tt and 27 C. The extracted figures come from the",
                  f"same points of ``{record['run']['command']}``. Both are given side by side in the",
                  "following table.")
    rows = [[f"``{p['row']}``", p["where"], f"{figure(p['schematic'])} {units.get(p['row'], '')}",
             f"{figure(p['layout'])} {units.get(p['row'], '')}"] for p in record["point"]]
    return lines + list_table(["Row", "Point", "Schematic", "Extracted"], rows, [34, 30, 18, 18])


def sample_yields(record):
    found = record["yields"]
    lines = heading("3 Yields over 500 samples", "=")
    lines += para(f"``{found['command']}`` runs the op and hd3 benches over 500 fixed-seed mismatch",
                  "samples at tt and 27 C on the extracted netlists. The test command does not repeat",
                  f"it, because it takes some 30 minutes, so the yields are taken from {found['source']}",
                  "and are not held to a run of this commit. They are given in the following table.")
    rows = [[entry["rows"], f"``{entry['figure']}``", entry["limit"], entry["samples"], entry["yield"],
             entry["worst"]] for entry in found["rows"]]
    return lines + list_table(["Rows", "Figure", "Limit", "Samples", "Yield", "Worst sample"], rows,
                              [24, 20, 16, 10, 10, 16])


def loops(record):
    lines = heading("4 Loop gain", "=")
    lines += para("The differential loop of ``ota_miller`` is read by the loopgain bench and its",
                  "common-mode feedback loop by the cmloop bench, with 1 pF from each output to",
                  f"ground. Their figures at tt and 27 C after extraction, from ``{record['run']['command']}``,",
                  "are given in the following table, and both loops are plotted below it.")
    rows = []
    for key, name in (("loop", "differential"), ("cm_loop", "common-mode feedback")):
        loop = record[key]
        rows.append([name, f"{figure(loop['dc_gain_db'])} dB", f"{figure(loop['ugf_mhz'])} MHz",
                     f"{figure(loop['pm_deg'])} deg", f"{figure(loop['gm_db'])} dB"])
    lines += list_table(["Loop", "DC gain", "UGF", "Phase margin", "Gain margin"], rows, [28, 18, 18, 18, 18])
    lines += image("loop.png", "Bode plot of the differential loop at tt and 27 C")
    lines += image("cm_loop.png", "Bode plot of the common-mode feedback loop at tt and 27 C")
    return lines


def distortion(record):
    hd3 = record["hd3"]
    lines = heading("5 Distortion", "=")
    lines += para("The hd3 bench drives ``flf_stage1`` at 500 kHz to 1 Vpp differential at its",
                  f"output. At tt and 27 C after extraction it reads an HD3 of {figure(hd3['hd3_dbc'])} dBc and",
                  f"an HD2 of {figure(hd3['hd2_dbc'])} dBc at {figure(hd3['vout_vpp'])} Vpp, from",
                  f"``{record['run']['command']}``. The spectrum of its capture is plotted below,",
                  "relative to the fundamental.")
    return lines + image("hd3.png", "Output spectrum of the hd3 bench at tt and 27 C")


def noise_section(record):
    found = record["noise"]
    lines = heading("6 Noise", "=")
    lines += para("The noise bench integrates the differential output noise of ``flf_stage1`` from",
                  f"10 Hz to 500 kHz. At tt and 27 C after extraction it reads {figure(found['vn_uv'])} uV rms,",
                  f"a dynamic range of {figure(found['dr_db'])} dB against a 600 mV peak sine, from",
                  f"``{record['run']['command']}``. The spectrum is plotted below with its parts. The",
                  "resistors' part is the stage's schematic with the noiseless behavioural model in",
                  "place of the OTA, and the MOS part is the measured spectrum less the resistors'",
                  "part, so it holds every device of the OTA.")
    return lines + image("noise.png", "Output noise density of flf_stage1 at tt and 27 C with its parts")


def area(record):
    cells = record["area_um2"]
    lines = heading("7 Area", "=")
    lines += para(f"The bounding box of each cell in ``{record['run']['command']}`` is given in the",
                  "following table. The stage is the planned drawing, with the resistor bank and the",
                  "integrating array beside the OTA. The report \"flf_stage1 area\" compares it with",
                  "the stacked drawing, which puts the bank under the array.")
    rows = [[f"``{cell}``", figure(cells[cell])] for cell in CELLS if cell in cells]
    rows += [[f"``{cell}``", figure(value)] for cell, value in cells.items() if cell not in CELLS]
    return lines + list_table(["Cell", "Area (um2)"], rows, [60, 40])


def behavioural(parameters):
    lines = heading("8 Behavioural model", "=")
    lines += para("``veriloga/ota_miller.va`` models the OTA for system simulation with the ports of",
                  "``ota_miller``. ``make`` compiles it with OpenVAF to ``build/veriloga/ota_miller.osdi``",
                  "and writes ``build/veriloga/ota_miller_model.spice``, which holds a subcircuit",
                  "``ota_miller`` with the parameters below. A deck loads the model with ``pre_osdi``",
                  "in a ``.control`` block before the netlist is read, and includes the subcircuit.")
    lines += para("The parameters are fitted to this datasheet's figures at tt and 27 C. The poles and",
                  "the zero of each loop are fitted to its measured return ratio, the limits and the",
                  "input capacitance are measured on the extracted OTA, and the input noise is fitted",
                  "to the stage's noise spectrum less the resistors' part. The input offset is 0",
                  "unless a deck sets ``offset``. The parameters are given in the following table.")
    rows = [[f"``{name}``", PARAMETER_TEXT[name][0], f"{parameters[name]:.4g}", PARAMETER_TEXT[name][1]]
            for name in model.ORDER]
    return lines + list_table(["Parameter", "Meaning", "Value", "Unit"], rows, [18, 52, 16, 14])


def layouts():
    lines = heading("9 Layouts", "=")
    lines += para("Each cell is pictured below as ``make`` draws it, with its wells, diffusion, taps,",
                  "poly, local interconnect, metal and MIM layers.")
    for cell in CELLS:
        lines += [f"``{cell}``", ""] + image(f"{cell}.png", f"layout of {cell}")
    return lines


def bias(sizing, path=ota.RECORD):
    """vcm in volts and the reference current in microamperes, from the sizing record."""
    try:
        vcm, ibias = sizing["ota"]["vcm_v"], sizing["ota"]["ibias_a"]
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{path}: the sizing record lacks {error}")
    for name, value in (("vcm_v", vcm), ("ibias_a", ibias)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise DatasheetError(f"{path}: the sizing record's {name} is {value!r}, not a positive number")
    return vcm, ibias * 1e6


def text(record, parameters, vcm, ibias):
    lines = [GENERATOR, ""]
    lines += heading("ota_miller and flf_stage1 datasheet", "=", over=True)
    lines += para("``ota_miller`` is a fully differential two-stage Miller OTA with common-mode",
                  "feedback to ``vcm``, and ``flf_stage1`` is the first stage of a third-order FLF",
                  "loop filter built around it. Both are drawn in sky130A for a 1.8 V supply. Every",
                  "figure holds at 1.8 V, and neither block is specified below it.",
                  "In runs of the extracted netlists at 1.62 V, the OTA loses its output common mode",
                  "at ss and -40 C, and the DC gain and the stage's HD3 fail their rows at sf and",
                  f"125 C. Every figure was measured with ``vcm`` at {vcm:g} V and a {ibias:g} uA",
                  "reference current drawn into ``ibias`` from ``vdd``.")
    lines += para("Each figure below names the command of the run that gave it. The test command",
                  "holds every figure of the signoff run and of the schematic run equal to its own",
                  "runs of the same commit.")
    for section in (specification(record), extraction(record), sample_yields(record), loops(record),
                    distortion(record), noise_section(record), area(record), behavioural(parameters),
                    layouts()):
        lines += section + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


# ------------------------------------------------------------------------------
#  Plots
# ------------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "svg.hashsalt": "glelayout"})
    return plt


def save(plt, fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(fig)


def bode(plt, loop, title, path):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=PLOT_SIZE, sharex=True)
    top.semilogx(loop["frequency_hz"], loop["gain_db"], color="tab:blue")
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("gain (dB)")
    top.set_title(title)
    bottom.semilogx(loop["frequency_hz"], loop["phase_deg"], color="tab:red")
    bottom.axhline(-180, color="grey", linewidth=0.5)
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
    save(plt, fig, path)


def spectrum_plot(plt, hd3, path):
    fig, axis = plt.subplots(figsize=PLOT_SIZE)
    hz = [f / 1e6 for f in hd3["frequency_hz"]]
    axis.vlines(hz, -200, hd3["level_dbc"], color="tab:blue")
    axis.set_ylim(-200, 10)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("level (dBc)")
    axis.set_title("hd3 bench output spectrum, tt, 27 C")
    axis.grid(True, linewidth=0.3)
    save(plt, fig, path)


def noise_plot(plt, found, split, path):
    import numpy as np
    hz = np.asarray(found["frequency_hz"], float)
    total = np.asarray(found["density_nv"], float)
    resistors = np.interp(np.log(hz), np.log(np.asarray(split["frequency_hz"], float)),
                          np.asarray(split["resistor_nv"], float))
    mos = np.sqrt(np.maximum(total ** 2 - resistors ** 2, 0))
    fig, axis = plt.subplots(figsize=PLOT_SIZE)
    axis.loglog(hz, total, color="black", label="total, measured")
    axis.loglog(hz, mos, color="tab:red", linestyle="--", label="MOS part")
    axis.loglog(hz, resistors, color="tab:blue", linestyle=":", label="resistors' part")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("flf_stage1 differential output noise, tt, 27 C")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    save(plt, fig, path)


def plots(record, split, folder, gds=GDS):
    plt = pyplot()
    os.makedirs(folder, exist_ok=True)
    bode(plt, record["loop"], "differential loop, tt, 27 C", os.path.join(folder, "loop.png"))
    bode(plt, record["cm_loop"], "common-mode feedback loop, tt, 27 C", os.path.join(folder, "cm_loop.png"))
    spectrum_plot(plt, record["hd3"], os.path.join(folder, "hd3.png"))
    noise_plot(plt, record["noise"], split, os.path.join(folder, "noise.png"))
    from ..measure import picture
    for cell in CELLS:
        path = gds.format(cell=cell)
        if not os.path.isfile(path):
            raise DatasheetError(f"{path}: no layout to picture; run make first")
        picture.picture(path, os.path.join(folder, f"{cell}.png"), PICTURE_SIZE)


# ------------------------------------------------------------------------------
#  Command line
# ------------------------------------------------------------------------------

def load(record_path, parameters_path, sizing_path=ota.RECORD):
    try:
        record = measured.read(record_path)
        parameters, split = model.read_parameters(parameters_path)
        sizing = ota.read(sizing_path)
    except (measured.MeasuredError, model.ModelError, ValueError) as error:
        raise DatasheetError(str(error))
    vcm, ibias = bias(sizing, sizing_path)
    try:
        return record, parameters, split, text(record, parameters, vcm, ibias)
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{record_path}: the measured record lacks or garbles {error}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m glelayout.datasheet")
    parser.add_argument("--record", default=measured.RECORD)
    parser.add_argument("--parameters", default=model.PARAMETERS)
    parser.add_argument("--sizing", default=ota.RECORD)
    parser.add_argument("--out", default=OUT)
    parser.add_argument("--check", action="store_true",
                        help="compare the datasheet's text with a fresh one, and write nothing")
    args = parser.parse_args(argv)
    prog = "glelayout.datasheet"
    try:
        record, parameters, split, body = load(args.record, args.parameters, args.sizing)
        if args.check:
            if not os.path.isfile(args.out):
                raise DatasheetError(f"{args.out}: no datasheet; make datasheet writes it")
            with open(args.out) as handle:
                committed = handle.read()
            if committed != body:
                changed = next(line for line in difflib.unified_diff(committed.splitlines(), body.splitlines(),
                                                                     lineterm="", n=0)
                               if line[:1] in "+-" and line[:3] not in ("+++", "---"))
                raise DatasheetError(f"{args.out} differs from a fresh one from {args.record}: {changed.strip()}")
            print(f"{prog}: {args.out} equals a fresh one from {args.record}")
            return 0
        folder = os.path.join(os.path.dirname(args.out), PLOTS)
        plots(record, split, folder)
        with open(args.out, "w") as handle:
            handle.write(body)
    except DatasheetError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    print(f"{prog}: {args.out} and its plots in {folder} written from {args.record}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
