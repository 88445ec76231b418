#!/usr/bin/env python3

import math
import re
import sys
from pathlib import Path

import spice_files
from spice_files import wrapper

DECK = Path("benches/trim.sp")
INSTANCE = "xcomp"
CASCODE_GATE = "VCASC"
UNIT_GATE = "NTRIM"
MARGIN_CODES = (0, 32, 63)
RANGE_CODES = (0, 63)
SUPPLIES_V = tuple(round(1.62 + 0.02 * step, 2) for step in range(19))

# Input sweeps, differential volts: wide at the corner's supply, then a window about each
# end of the range at every supply. The balance is read from open-loop sweeps because a
# balancing loop of high gain failed to converge at 1.98 V at tt and ff. In the sign-off's
# HSPICE compatibility mode every DC point of the extracted comparator restarts with gmin
# stepping, so the steps are as coarse as linear interpolation allows (0.02 mV of range).
WIDE_SWEEP_V = (-0.12, 0.12, 0.005)
WINDOW_V, WINDOW_STEP_V = 0.012, 0.002
DEVICE = re.compile(r"(?i)^sky130_fd_pr__[np]fet\w*$")


class BenchError(Exception):
    pass


# NETLIST

def subcircuits(text):
    """Every subcircuit of a netlist as (ports, element lines), continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    found, current = {}, None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise BenchError(f"a .subckt line without a name: '{line.strip()}'")
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append([word.lower() for word in words])
    return found


def devices(cells, cell, nets, path):
    """The MOSFETs under an instance of cell, each as (vector path, model, drain, gate, source),
    with every net named as ngspice names it from the top level."""
    if cell not in cells:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    ports, lines = cells[cell]
    if len(ports) != len(nets):
        raise BenchError(f"{cell} has {len(ports)} ports, and its instance {path} connects {len(nets)}")
    mapping = dict(zip(ports, nets))

    def net(name):
        return mapping.get(name, f"{path}.{name}")

    found = []
    for words in lines:
        if not words[0].startswith("x"):
            continue
        arguments = [word for word in words[1:] if "=" not in word]
        if not arguments:
            raise BenchError(f"an instance without a subcircuit in {cell}: {' '.join(words)}")
        model, connections = arguments[-1], arguments[:-1]
        name = f"{path}.{words[0]}"
        if DEVICE.match(model):
            if len(connections) != 4:
                raise BenchError(f"{name} ({model}) has {len(connections)} terminals, not 4")
            drain, gate, source, _ = (net(word) for word in connections)
            found.append((f"@m.{name}.m{model}", model, drain, gate, source))
        elif model in cells:
            found += devices(cells, model, [net(word) for word in connections], name)
    return found


def instance_nets(deck_text, instance):
    """The nets and subcircuit of the deck's instance line."""
    for line in deck_text.splitlines():
        words = [word.lower() for word in line.split()]
        if words and words[0] == instance:
            return words[1:-1], words[-1]
    raise BenchError(f"the deck has no instance {instance}")


def gated(found, gate):
    chosen = [device for device in found if device[3] == gate]
    if not chosen:
        raise BenchError(f"no device of the comparator has its gate on {gate}")
    return chosen


# DECK

def voltage(node):
    return "0" if node in ("0", "gnd") else f"v({node})"


def vectors(chosen):
    """The node voltages and device parameters that the margins need, to save."""
    saved = ["v(xcomp.outp)", "v(xcomp.outn)"]
    for vector, _, drain, _, source in chosen:
        saved += [voltage(node) for node in (drain, source) if voltage(node) != "0"]
        saved.append(f"{vector}[vdsat]")
    return list(dict.fromkeys(saved))


def margins(kind, chosen):
    """let lines of Vds - Vdsat for each device, and their names."""
    lines, names = [], []
    for index, (vector, _, drain, _, source) in enumerate(chosen):
        names.append(f"{kind}_{index}")
        lines.append(f"let {names[-1]} = abs({voltage(drain)} - {voltage(source)}) - {vector}[vdsat]")
    return lines, names


def code_control(cascodes, units):
    """A wide input sweep at each margin code, at the corner's supply."""
    cascode_lines, cascode_names = margins("cascode", cascodes)
    unit_lines, unit_names = margins("unit", units)
    start, stop, step = WIDE_SWEEP_V
    lines = [".control", "set num_threads=1", "save " + " ".join(vectors(cascodes + units))]
    for code in MARGIN_CODES:
        lines += [f"alter vcode {code}", f"dc vsweep {start} {stop} {step}",
                  "let diff = v(xcomp.outp) - v(xcomp.outn)"]
        lines += cascode_lines + unit_lines
        lines.append(f"wrdata code_{code}.txt diff " + " ".join(cascode_names + unit_names))
    lines.append(".endc")
    return "\n".join(lines)


def supply_control(trips_v):
    """A narrow input sweep about each end of the range at every supply."""
    lines = [".control", "set num_threads=1", "save v(xcomp.outp) v(xcomp.outn)"]
    for code in RANGE_CODES:
        centre = trips_v[code]
        lines.append(f"alter vcode {code}")
        for index, supply in enumerate(SUPPLIES_V):
            lines += [f"alter vsupply {supply}",
                      f"dc vsweep {centre - WINDOW_V:.6f} {centre + WINDOW_V:.6f} {WINDOW_STEP_V}",
                      "let diff = v(xcomp.outp) - v(xcomp.outn)", f"wrdata supply_{code}_{index}.txt diff"]
    lines.append(".endc")
    return "\n".join(lines)


# READING

def read_columns(path, count):
    try:
        columns = spice_files.read_wrdata(path, count)
    except spice_files.SpiceFileError as problem:
        raise BenchError(str(problem)) from None
    for column in columns:
        if not all(math.isfinite(value) for value in column):
            raise BenchError(f"{path} holds a value that is not a number")
    return columns


def crossing(inputs, outputs):
    """The input at which the output crosses zero, once, and where it lies between its two
    neighbouring points (index and share) to read other columns there."""
    if len(inputs) != len(outputs) or len(inputs) < 2:
        raise BenchError("a sweep needs at least two points")
    found = [index for index in range(1, len(outputs))
             if (outputs[index - 1] < 0) != (outputs[index] < 0)]
    if len(found) != 1:
        raise BenchError(f"the outputs balance {len(found)} times in the sweep, not once")
    index = found[0]
    share = outputs[index - 1] / (outputs[index - 1] - outputs[index])
    return inputs[index - 1] + share * (inputs[index] - inputs[index - 1]), index, share


def at_crossing(column, index, share):
    return column[index - 1] + share * (column[index] - column[index - 1])


def code_sweep(path, cascode_count, unit_count):
    """The balancing input in volts, and each cascode's and unit's margin there, at one code."""
    if cascode_count < 1 or unit_count < 1:
        raise BenchError("no cascodes or no unit sinks to read")
    columns = read_columns(path, 1 + cascode_count + unit_count)
    trip, index, share = crossing(columns[0], columns[1])
    values = [at_crossing(column, index, share) for column in columns[2:]]
    return trip, values[:cascode_count], values[cascode_count:]


def supply_trips(paths):
    """The balancing input in volts at each supply."""
    if len(paths) != len(SUPPLIES_V):
        raise BenchError(f"{len(paths)} supply sweeps, not {len(SUPPLIES_V)}")
    return [crossing(*read_columns(path, 1))[0] for path in paths]


def supply_shift(curves):
    """The largest move of the balancing input of any code over the supply sweep."""
    if not curves or not all(curves):
        raise BenchError("no supply sweep")
    return max(max(trips) - min(trips) for trips in curves)


def figures(trips_v, cascode_margins, unit_margins, curves_v):
    """The range reaches below zero at code 0 and above it at code 63, so a reversed
    trim DAC reads as a negative range and not as a full one."""
    if not cascode_margins or not unit_margins:
        raise BenchError("no margins")
    return {
        "range_low_mv": -1e3 * trips_v[0],
        "range_high_mv": 1e3 * trips_v[63],
        "cascode_margin_mv": 1e3 * min(cascode_margins),
        "unit_margin_mv": 1e3 * min(unit_margins),
        "supply_shift_mv": 1e3 * supply_shift(curves_v),
    }


# BENCH

def run(folder, header, netlist, name, title, body):
    deck = folder / f"{name}.sp"
    deck.write_text(wrapper(title, header, body, f'.include "{netlist}"'))
    try:
        text = spice_files.run(deck, folder)
    except spice_files.SpiceFileError as problem:
        raise BenchError(str(problem)) from None
    if re.search(r"(?i)no such vector|doAnalyses|singular matrix", text):
        raise BenchError(f"ngspice failed on {deck.name}; see {folder / (name + '.log')}")


def bench(folder, header, netlist, root):
    deck_text = (root / DECK).read_text()
    nets, cell = instance_nets(deck_text, INSTANCE)
    cells = subcircuits(netlist.read_text())
    found = devices(cells, cell, nets, INSTANCE)
    gates = dict(zip(cells[cell][0], nets))
    cascodes = gated(found, gates[CASCODE_GATE.lower()])
    units = gated(found, gates[UNIT_GATE.lower()])

    run(folder, header, netlist, "trim_codes", "trim, input sweeps at the trim codes",
        deck_text + "\n" + code_control(cascodes, units))
    trips, cascode_margins, unit_margins = {}, [], []
    for code in MARGIN_CODES:
        trip, cascode_values, unit_values = code_sweep(folder / f"code_{code}.txt", len(cascodes), len(units))
        trips[code] = trip
        cascode_margins += cascode_values
        unit_margins += unit_values

    run(folder, header, netlist, "trim_supply", "trim, the ends of the range over the supply",
        deck_text + "\n" + supply_control(trips))
    curves = [supply_trips([folder / f"supply_{code}_{index}.txt" for index in range(len(SUPPLIES_V))])
              for code in RANGE_CODES]
    return figures(trips, cascode_margins, unit_margins, curves), len(cascodes), len(units)


def main():
    try:
        folder, header, netlist, _ = spice_files.signoff_environment()
    except spice_files.SpiceFileError as problem:
        print(f"trim: needs the sign-off environment ({problem})", file=sys.stderr)
        return 2
    try:
        results, cascode_count, unit_count = bench(folder, header, netlist, Path.cwd())
    except (BenchError, OSError) as problem:
        print(f"trim: {problem}", file=sys.stderr)
        return 1
    print(f"trim: {cascode_count} cascodes and {unit_count} unit sinks on the comparator", file=sys.stderr)
    for name, value in results.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
