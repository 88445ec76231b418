#!/usr/bin/env python3
"""Datasheet of the Rutile channel from the last sign-off runs (make datasheet)."""

import argparse
import csv
import json
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import mc_table  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CORNER_ABOUT = {
    "tt": "tt, 1.8 V, 27 C",
    "ss_cold": "ss, 1.62 V, -40 C, res and cap high",
    "ff_hot": "ff, 1.98 V, 85 C, res and cap low",
}
CORNER = r"[A-Za-z0-9_]+"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SAMPLE_RATE = 100e6 / 12
TRIM_LIMIT_MV = 2.0  # the specification's limit on offset_trimmed

# Electrical characteristics: row of the sign-off table, what it is, its unit and what it simulates
CHARACTERISTICS = (
    ("sndr", "SNDR, -1 dBFS near Nyquist, after calibration", "dB", "model bench: the model, on block runs with the extracted comparator"),
    ("conversion_corners", "largest code error from the fit of eight conversions", "LSB", "adc bench: transistors with the logic, extracted comparator"),
    ("converter_offset", "converter offset from the fit, against ideal", "codes", "adc bench: transistors with the logic, extracted comparator"),
    ("offset_trimmed", "comparator offset after trim, worst of six samples", "mV", "offset bench: transistors with the logic, extracted comparator, mismatch"),
    ("done_clocks", "reset release to DONE", "clocks", "offset bench: transistors with the logic"),
    ("trim_startup", "trim current error from RST_N release to 64 clocks later, 100 ns power-up", "%", "startup bench: schematic bias, extracted comparator"),
    ("decision_time", "decision time at 1 mV, plain or after full scale", "ns", "decision bench: extracted comparator"),
    ("input_noise", "comparator input noise (estimate from .noise)", "mV rms", "noise bench: extracted comparator"),
    ("kickback", "kick-back held on the top plates", "mV", "kickback bench: extracted comparator, schematic DAC and sampler"),
    ("tracking_hd3", "sampler HD3, -1 dBFS at 4.1 MHz through 1 kOhm", "dBc", "tracking bench: schematic sampler and DAC"),
    ("sampler_ron", "sampler on-resistance, worst over 0.4 to 1.4 V", "Ohm", "sampler bench: schematic"),
    ("supply_current", "supply current at VDD at 100 MHz, logic included; the currents into VREFP, VREFN, VCM and IBIAS are not included", "uA", "supply bench: transistors, logic as kit cells"),
    ("model_agreement", "trim code, model against transistors, three draws", "codes", "agreement bench: model and extracted comparator, one draw"),
    ("model_yield_stretch", "model yield, trimmed offset within 2 mV", "%", "model bench: the model, 2,000 draws"),
)


class DatasheetError(Exception):
    pass


# SIGN-OFF RESULTS

def read_report(folder):
    path = Path(folder) / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError:
        raise DatasheetError(f"no {path}; run make test first") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not JSON: {error}") from None
    if "verdict" not in report or "figures" not in report:
        raise DatasheetError(f"{path} has no verdict or figures")
    return report


def read_values(path):
    """Row values by row name, each a list of (corner, value) over corners and samples."""
    return by_corner(read_records(path))


def by_corner(records):
    """Records of read_records with each place cut to its corner."""
    return {name: [(re.match(CORNER, where)[0], value) for where, value in rows] for name, rows in records.items()}


def read_records(path):
    """Row values by row name, each a list of (where, value), where naming the corner and sample."""
    rows = {}
    try:
        with open(path, newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError:
        raise DatasheetError(f"no {path}; run make test first") from None
    for number, record in enumerate(table, start=2):
        try:
            name, where, value = record["row"], record["where"], float(record["value"])
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}:{number}: not a row, corner and number") from None
        if not re.match(CORNER, where):
            raise DatasheetError(f"{path}:{number}: no corner in '{where}'")
        rows.setdefault(name, []).append((where, value))
    if not rows:
        raise DatasheetError(f"{path} holds no row")
    return rows


def spread(values, corner="tt"):
    """Least, typical and greatest value; the typical one is the worst magnitude at the typical corner."""
    if not values:
        raise DatasheetError("no values")
    numbers = [value for _, value in values]
    typical = [value for where, value in values if where == corner]
    typ = max(typical, key=abs) if typical else None
    return min(numbers), typ, max(numbers)


def run_folders(spec_folder, bench, corner):
    """The run folders of a bench at a corner, one per sample."""
    return sorted(path for path in (Path(spec_folder) / bench).glob(f"{corner}*") if path.is_dir())


def figure(text, name):
    values = re.findall(rf"(?m)^\s*{name}\s*=\s*({NUMBER})\s*$", text)
    if not values:
        raise DatasheetError(f"no {name}")
    return float(values[-1])


def bench_figure(spec_folder, bench, corner, name):
    """A figure of the first run of a bench at a corner: a deck's, its post script's or a command's."""
    folders = run_folders(spec_folder, bench, corner)
    if not folders:
        raise DatasheetError(f"no run of the {bench} bench at {corner} in {spec_folder}")
    logs = [folders[0] / log for log in ("run.log", "post.log", "command.log") if (folders[0] / log).exists()]
    text = "\n".join(log.read_text(errors="replace") for log in logs)
    try:
        return figure(text, name)
    except DatasheetError as problem:
        raise DatasheetError(f"{folders[0]}: {problem}") from None


def read_table(path, columns=2):
    """Rows of numbers from a whitespace table; a first line of names is passed over."""
    rows = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError:
        raise DatasheetError(f"no {path}") from None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or line.lstrip().startswith("#"):
            continue
        try:
            row = [float(field) for field in fields[:columns]]
        except ValueError:
            if number == 1 and not rows:
                continue
            raise DatasheetError(f"{path}:{number}: not a number: {line.strip()}") from None
        if len(row) < columns:
            raise DatasheetError(f"{path}:{number}: {len(row)} columns, need {columns}")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path} holds no row")
    return rows


# MONTE CARLO TABLE

def read_mc(folder):
    seeds = mc_table.seeds_in(folder)
    if not seeds:
        return None
    rows = []
    for seed in seeds:
        try:
            rows.append(mc_table.read_seed(folder, seed))
        except mc_table.RunError as problem:
            raise DatasheetError(f"make mc: {problem}") from None
    return rows


# TEXT

def number(value, digits=3):
    if value is None:
        return ""
    if isinstance(value, float) and value.is_integer() and abs(value) >= 10:
        return f"{value:.0f}"
    return f"{value:.{digits}g}"


def revision(root):
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root,
                              capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown revision"
    return done.stdout.strip()


# PLOTS

def plot_setup():
    try:
        import matplotlib
    except ImportError:
        raise DatasheetError("matplotlib is needed for the plots (python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"figure.figsize": (6.0, 3.4), "figure.dpi": 100, "font.size": 9})
    return plt


def finish(plt, figure_handle, axes, labels, path):
    """Axis labels, title and grid, then the file."""
    xlabel, ylabel, title = labels
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(True, linewidth=0.3)
    figure_handle.tight_layout()
    figure_handle.savefig(path, metadata={"Software": None})
    plt.close(figure_handle)


def plot_spectrum(plt, rows, corner, path):
    bins = [row[0] for row in rows]
    levels = [row[1] for row in rows]
    figure_handle, axes = plt.subplots()
    axes.plot([b / (2 * max(bins)) * SAMPLE_RATE / 1e6 for b in bins[1:]], levels[1:], linewidth=0.7)
    axes.set_ylim(-130, 5)
    finish(plt, figure_handle, axes,
           ("frequency (MHz)", "dBFS", f"Model output spectrum at {corner}, -1 dBFS, 4096 points"), path)


def plot_mc(plt, rows, path):
    figure_handle, axes = plt.subplots()
    axes.scatter([row[1] for row in rows], [row[3] for row in rows], s=12)
    for limit in (-2.0, 2.0):
        axes.axhline(limit, color="red", linewidth=0.6)
    finish(plt, figure_handle, axes, ("offset before trim (mV)", "offset after trim (mV)",
                                      f"Comparator offset over {len(rows)} seeds at tt (make mc)"), path)


def plot_decision(plt, tables, path):
    figure_handle, axes = plt.subplots()
    for index, (corner, rows) in enumerate(tables.items()):
        for sign, style, name in ((1, "-", "above"), (-1, "--", "below")):
            points = sorted((abs(vin), tdec) for vin, tdec in rows if vin * sign > 0)
            axes.plot([p[0] for p in points], [p[1] for p in points], style, color=f"C{index}", marker=".",
                      linewidth=0.8, label=f"{corner}, {name}")
    axes.set_xscale("log")
    axes.legend(fontsize=7, ncol=3)
    finish(plt, figure_handle, axes, ("input from the trip point (mV)", "decision time (ns)",
                                      "Decision time against input, extracted comparator (model bench)"), path)


def plot_trim(plt, tables, path):
    figure_handle, axes = plt.subplots()
    for corner, rows in tables.items():
        axes.plot([row[0] for row in rows], [row[1] for row in rows], marker=".", linewidth=0.8, label=corner)
    axes.legend()
    finish(plt, figure_handle, axes,
           ("trim code", "trip point (mV)", "Trim transfer, CAL low (model bench characterisation)"), path)


# DATASHEET

MODEL_TABLES = {"spectrum": "model_spectrum.txt", "trim": "trim_transfer.txt", "decision": "decision_time.txt"}

PINS = (
    ("VDD, VSS", "supply", "1.62 to 1.98 V"),
    ("INP, INN", "analog in", "differential input, common mode 0.9 V, each side 0.4 to 1.4 V"),
    ("VREFP, VREFN", "analog in", "1.4 V and 0.4 V, from a reference buffer"),
    ("VCM", "analog in", "0.9 V, comparator common mode and DAC mid level"),
    ("IBIAS", "analog in", "10 uA pushed into the bias mirror"),
    ("CLK", "in", "100 MHz, 50% duty"),
    ("RST_N", "in", "active low; released on a rising CLK edge"),
    ("DATA[9:0]", "out", "offset binary, 512 just above zero input"),
    ("DVALID", "out", "high for one clock when DATA changes"),
    ("DONE", "out", "calibration finished"),
    ("TRIM[5:0]", "out", "trim code, for read-back"),
)

CONDITIONS = (
    ("supply VDD", "1.62", "1.8", "1.98", "V"),
    ("temperature", "-40", "27", "85", "C"),
    ("VREFP", "", "1.4", "", "V"),
    ("VREFN", "", "0.4", "", "V"),
    ("VCM", "", "0.9", "", "V"),
    ("IBIAS", "", "10", "", "uA"),
    ("input common mode", "", "0.9", "", "V"),
    ("input, each side", "0.4", "", "1.4", "V"),
    ("source impedance of INP, INN and CLK", "", "1", "", "kOhm"),
    ("source impedance of VREFP, VREFN and VCM", "", "", "50", "Ohm"),
    ("CLK frequency", "", "100", "", "MHz"),
    ("RST_N release after VDD and IBIAS are up", "1", "", "", "us"),
)

DIAGRAM = """\
 INP --1k-- sampler --+-- TOPP --+--------------+
                      |  cdac P  |  calswitch   |-- VCM
 INN --1k-- sampler --+-- TOPN --+--------------+
                                 |
                 preamp (lvt pair, res_high_po loads, output short while SAMPLE)
                                 |  <-- trimdac (6 bit + half-step unit) <-- TRIM[5:0]
                         strongarm <-- LCLK = CLK and LATCH_EN
                                 |
                         srlatch --> COMP --> rutile_sar --> DATA[9:0], DVALID, DONE, TRIM[5:0]
 CLK --1k-- clkbuf --> CLKL (logic, inverted), LCLK          bias <-- IBIAS (10 uA)"""


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def gather(root):
    signoff = root / "build" / "signoff"
    facts = {"report": read_report(signoff / "rutile"), "core_report": read_report(signoff / "comparator")}
    spec = signoff / "rutile" / "spec"
    facts["spec"] = spec
    records = read_records(spec / "values.csv")
    facts["values"] = by_corner(records)
    facts["trimmed"] = records.get("offset_trimmed")
    facts["core_values"] = read_values(signoff / "comparator" / "spec" / "values.csv")
    facts["gain"] = {corner: bench_figure(spec, "adc", corner, "fit_gain") for corner in CORNERS}
    facts["adc_trim"] = {corner: bench_figure(spec, "adc", corner, "trim_code") for corner in CORNERS}
    facts["startup_error"] = max(bench_figure(spec, "startup", corner, "trim_error_pct") for corner in CORNERS)
    facts["startup_settle"] = max(bench_figure(spec, "startup", corner, "settle_us") for corner in CORNERS)
    facts["model"] = {}
    for corner in CORNERS:
        facts["model"][corner] = {name: bench_figure(spec, "model", corner, name)
                                  for name in ("sndr_db", "enob", "yield_pct", "drift_yield_pct", "drift_window_c")}
    facts["supply"] = {name: bench_figure(spec, "supply", "tt", name)
                       for name in ("idd_analog_ua", "idd_logic_ua", "idd_ua")}
    facts["flow"] = {name: bench_figure(spec, "flow", "", name) for name in ("cell_count", "core_area_um2")}
    facts["mc"] = read_mc(root / "build" / "mc")
    return facts


def trimmed_offset(records, limit=TRIM_LIMIT_MV):
    """The datasheet's sentence on what the offset bench's samples show of the trimmed offset.

    records are (where, magnitude in mV) of the row offset_trimmed, one a sample.
    """
    if not records:
        raise DatasheetError("no offset_trimmed value")
    where, worst = max(records, key=lambda record: abs(record[1]))
    worst = abs(worst)
    corners = len({re.match(CORNER, place)[0] for place, _ in records})
    misses = [(place, abs(value)) for place, value in records if abs(value) > limit]
    text = f"In the {len(records)} samples of the offset bench, over {corners} corners, "
    if misses:
        text += (f"{len(records) - len(misses)} trimmed to within {limit:g} mV, and "
                 + ", ".join(f"{place} was left at {value:.2f} mV" for place, value in misses)
                 + ", where the row offset_trimmed fails")
    else:
        text += f"every trimmed offset was within {limit:g} mV, the largest {worst:.2f} mV at {where}"
    return text + (f", so two channels, each trimmed as well as the worst of these, agree in offset to within "
                   f"{2 * worst:.2f} mV.")


def model_table(facts, corner, kind, columns=2):
    folders = run_folders(facts["spec"], "model", corner)
    if not folders:
        raise DatasheetError(f"no model run at {corner}")
    return read_table(folders[0] / MODEL_TABLES[kind], columns)


def characteristics(facts):
    rows = []
    for name, about, unit, source in CHARACTERISTICS:
        values = facts["values"].get(name)
        if not values:
            rows.append((about, "", "not measured", "", unit, source))
            continue
        least, typical, greatest = spread(values)
        rows.append((about, number(least), number(typical), number(greatest), unit, source))
    core = facts["core_values"].get("core_decision_time")
    if core:
        least, typical, greatest = spread(core)
        rows.append(("decision time of the drawn core alone, every corner", number(least), number(typical),
                     number(greatest), "ns", "decision bench of the comparator configuration: extracted comparator"))
    return rows


def write(root, out):
    facts = gather(root)
    plt = plot_setup()
    out.mkdir(parents=True, exist_ok=True)
    stamp = revision(root)
    verdict = facts["report"]["verdict"]
    core_verdict = facts["core_report"]["verdict"]

    worst = min(CORNERS, key=lambda corner: facts["model"][corner]["sndr_db"])
    plot_spectrum(plt, model_table(facts, worst, "spectrum"), worst, out / "datasheet_spectrum.png")
    plot_trim(plt, {corner: model_table(facts, corner, "trim") for corner in CORNERS}, out / "datasheet_trim.png")
    plot_decision(plt, {corner: model_table(facts, corner, "decision") for corner in CORNERS},
                  out / "datasheet_decision.png")
    if facts["mc"]:
        plot_mc(plt, facts["mc"], out / "datasheet_offset.png")

    model = facts["model"]
    supply = facts["supply"]
    sndr_worst = model[worst]["sndr_db"]
    enob_worst = (sndr_worst - 1.76) / 6.02
    fom = facts["report"]["figures"].get("walden_fom_fj")
    if fom is None:
        raise DatasheetError("the rutile report has no walden_fom_fj")
    window = min(model[corner]["drift_window_c"] for corner in CORNERS)

    text = [
        "<!-- Generated by scripts/datasheet.py (make datasheet) from the last sign-off runs. Do not edit. -->",
        "# Rutile datasheet",
        "",
        "Rutile is one channel of a 10-bit, 8.33 MS/s successive-approximation ADC on SKY130 for the I and Q "
        "baseband of a 2.4 GHz sensor-node receiver. The input is sampled on the top plates of two binary MIM "
        "arrays and resolved with Vcm-based switching. A resistively loaded preamplifier keeps the StrongARM "
        "latch's kick-back off the held charge, and a 6-bit current-steering trim DAC, set by a search at "
        "start-up, cancels the comparator's offset. One conversion takes 12 clocks at 100 MHz.",
        "",
        "```",
        DIAGRAM,
        "```",
        "",
        f"The figures come from `make test` at revision {stamp}: `signoff run signoff/rutile.toml` ended "
        f"{verdict} and `signoff run signoff/comparator.toml` ended {core_verdict}. The corners are "
        + ", ".join(f"{corner} ({about})" for corner, about in CORNER_ABOUT.items()) + ".",
        "",
        "## Pins",
        "",
        table(("pin", "direction", "description"), PINS),
        "",
        "## Operating conditions",
        "",
        table(("condition", "min", "typical", "max", "unit"), CONDITIONS),
        "",
        "RST_N is released on a rising CLK edge, at the same time at both channels of a receiver. VDD and "
        "IBIAS may rise together in as little as 100 ns. The trim current is then settled when RST_N is "
        f"released 1 us later, within {facts['startup_error']:.3f}% of its final value until DONE at every "
        f"corner (start-up bench), and within 0.5% {facts['startup_settle']:.2f} us after the ramp at the "
        "slowest corner. The adc and offset benches ramp VDD and IBIAS together in 100 ns and release "
        "RST_N 1 us later.",
        "",
        "## Full scale and gain",
        "",
        "Every DAC step divides by the top-plate capacitance with its parasitic, so full scale is set by the "
        "fit gain of the adc run (transistors, one mismatch draw a corner).",
        "",
        table(("corner", "fit gain", "full scale, differential", "trim code of the run"),
              [(corner, f"{facts['gain'][corner]:.3f}", f"+-{1.0 / facts['gain'][corner]:.3f} V",
                f"{facts['adc_trim'][corner]:.0f}") for corner in CORNERS]),
        "",
        "## Electrical characteristics",
        "",
        "Least and greatest are over the three corners and the mismatch samples. Typical is the worst magnitude "
        "at tt. Every row is a row of the sign-off run named above.",
        "",
        table(("parameter", "min", "typical", "max", "unit", "source"), characteristics(facts)),
        "",
        f"The model's ENOB at the worst corner ({worst}) is {enob_worst:.2f} bits.",
        "",
        "## Timing",
        "",
        table(("event", "clocks", "time at 100 MHz"), (
            ("reset release to DONE (calibration)", "54", "540 ns"),
            ("conversion, two to track and ten to decide", "12", "120 ns"),
            ("DVALID, once a conversion", "1", "10 ns"),
            ("sampling instant to DATA and DVALID", "11", "110 ns"),
        )),
        "",
        "## Power",
        "",
        f"The supply current at VDD at tt is {supply['idd_ua']:.1f} uA ({supply['idd_analog_ua']:.1f} uA in the "
        f"analog blocks and {supply['idd_logic_ua']:.1f} uA in the logic as kit cells, supply bench); the "
        "currents into VREFP, VREFN, VCM and IBIAS are not included. With the model's SNDR at the worst corner "
        f"this VDD current gives a Walden figure of merit of {fom:.0f} fJ a conversion step (the sign-off goal "
        "walden_fom_fj).",
        "",
        "## Area",
        "",
        f"The drawn comparator core is 103.4 x 66.6 um. The SAR logic, through the stock flow, is "
        f"{facts['flow']['cell_count']:.0f} cells on a core of {facts['flow']['core_area_um2']:.0f} um2. The "
        "sampler and the DAC are not drawn yet.",
        "",
        "## Two channels for I and Q",
        "",
        "Both channels take one CLK and one RST_N, released on a rising CLK edge, so both synchronisers free "
        "their controllers on the same edge and both sample on the same edge from then on. Each channel trims "
        f"its own comparator. {trimmed_offset(facts['trimmed'])} The trim step follows the preamplifier's gm, "
        "which falls as the die warms, so a trim holds only near the temperature at "
        f"which it was made. In the model, one trim holds 2 mV for 99% of draws within {window:.0f} C of the "
        "temperature of the trim at the worst corner, and "
        f"{min(model[corner]['drift_yield_pct'] for corner in CORNERS):.0f}% of draws hold it from one end of "
        "the range to the other. The model takes the untrimmed offset as constant over temperature. A reset "
        "re-trims a channel at the present temperature, and two channels drift apart by at most the sum of "
        "their drifts.",
        "",
        "## Plots",
        "",
        "![model spectrum](datasheet_spectrum.png)",
        "",
        "![trim transfer](datasheet_trim.png)",
        "",
        "![decision time](datasheet_decision.png)",
        "",
    ]
    if facts["mc"]:
        text += ["`make mc` runs the offset bench through signoff over its seeds at tt on the extracted comparator, "
                 "with the untrimmed loop on, and its first six seeds are those of the sign-off samples at tt. Its "
                 "loops resolve 61 uV after trim and 1 mV before it. " + " ".join(line[0].upper() + line[1:] + "." for line in mc_table.summary(facts["mc"])),
                 "", "![offset before and after trim](datasheet_offset.png)", ""]
    else:
        text += ["No make mc run was found, so the offset plot is left out.", ""]
    text += ["![comparator layout](comparator_layout.png)", ""]
    (out / "datasheet.md").write_text("\n".join(text))
    return out / "datasheet.md"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--root", default=str(Path(__file__).resolve().parents[1]))
    parser.add_argument("--out", default=None, help="folder for datasheet.md and its plots (default doc/)")
    options = parser.parse_args(argv[1:])
    root = Path(options.root)
    out = Path(options.out) if options.out else root / "doc"
    try:
        path = write(root, out)
    except DatasheetError as problem:
        print(f"make datasheet: {problem}", file=sys.stderr)
        return 1
    print(f"make datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
