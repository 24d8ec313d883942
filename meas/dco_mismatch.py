"""DCO under threshold mismatch (the dco_mismatch bench): a draw for every transistor of the DCO's cells, the
fine DAC's steps at its carries and the range over the seeds."""

import math

import numpy as np

from meas import dco, frontend

SEEDS = range(1, 17)
SIGMA_PER_FIN = frontend.SIGMA_PER_FIN
TRANSISTOR = ("n", "m")
# The DC sweep moves the code pins over SUBSTEPS points from one code to the next, so that each point starts from
# the one before; a whole code step at once left each point to gmin stepping (0.4 s a point against 3 ms).
SUBSTEPS = 10


# netlist text

def logical_lines(text):
    """Lines of a SPICE file with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instances(text, top):
    """(instance, cell) of every subcircuit instance inside .subckt top."""
    found, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == top:
            inside = True
        elif inside and keyword == ".ends":
            return found
        elif inside and keyword.startswith("x"):
            cells = [word for word in words[1:] if "=" not in word]
            if not cells:
                raise ValueError(f"{words[0]}: an instance without a cell")
            found.append((words[0], cells[-1]))
    raise ValueError(f"no complete .subckt {top}")


def copies(wrapper, top, cells):
    """(instance, cell, copy name) of every instance of the cells in the wrapper, so that each gets its own draw.
    Every cell must be there: a cell renamed in the design must be renamed here as well."""
    found = [(instance, cell, f"{cell}_{instance.lower()}") for instance, cell in instances(wrapper, top)
             if cell in cells]
    missing = set(cells) - {cell for _, cell, _ in found}
    if missing:
        raise ValueError(f".subckt {top} has no instance of {', '.join(sorted(missing))}")
    return found


def cell_copy(netlist, cell, name):
    """Text of .subckt cell renamed to name. A transistor line the mismatch can't read, or an instance of another
    cell, which would share its draws between the copies, fails."""
    lines, inside = frontend.subckt_lines(netlist, cell)
    header = lines[inside.start - 1].split()
    header[1] = name
    body = []
    for number in inside:
        line = lines[number]
        words = line.split()
        if words and words[0][0].lower() == "x":
            raise ValueError(f"{cell}: {words[0]} is an instance of another cell")
        if words and words[0][0].lower() in TRANSISTOR and not frontend.DEVICE.match(line.strip()):
            raise ValueError(f"{cell}: {words[0]} is a transistor line without a model and fin count")
        body.append(line)
    return "\n".join([" ".join(header), *body, lines[inside.stop]]) + "\n"


def draws(netlist, found, seed, sigma_per_fin=SIGMA_PER_FIN):
    """{copy: {device: threshold shift}} from one generator for the seed over every copy in the wrapper's
    order; seed None gives every device a shift of 0."""
    devices = [(f"{name}:{device}", fins) for _, cell, name in found
               for device, fins in frontend.subckt_devices(netlist, cell)]
    if seed is None:
        shifts = {device: 0.0 for device, _ in devices}
    else:
        shifts = frontend.draw_shifts(devices, seed, sigma_per_fin)
    table = {name: {} for _, _, name in found}
    for key, value in shifts.items():
        name, device = key.split(":")
        table[name][device] = value
    return table


def mismatched(netlist, wrapper, top, cells, seed):
    """(cell copies with their shifts, the wrapper pointed at them, transistor count) for one seed."""
    found = copies(wrapper, top, cells)
    table = draws(netlist, found, seed)
    text = [frontend.with_mismatch(cell_copy(netlist, cell, name), name, table[name]) for _, cell, name in found]
    targets = {instance: name for instance, _, name in found}
    lines, inside = [], False
    for line in logical_lines(wrapper):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1] == top:
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and words and words[0] in targets:
            cell = max(index for index, word in enumerate(words) if "=" not in word)
            words[cell] = targets[words[0]]
            line = " ".join(words)
        lines.append(line)
    return "".join(text), "\n".join(lines) + "\n", sum(len(shifts) for shifts in table.values())


# fine DAC

def carries():
    """(below, above) of every carry: at each thermometer level, each code where a binary bit of weight 2 or more
    turns on with every bit below it turning off, and each code where a thermometer unit switches on. With vring
    held every cell's current is its own, so a carry between the lower bits is the same step whatever the
    higher bits hold."""
    span = 1 << dco.BINARY_BITS
    found = []
    for level in range(dco.THERMOMETER_UNITS + 1):
        if level:
            found.append((level * span - 1, level * span))
        for bit in range(1, dco.BINARY_BITS):
            found.append((level * span + (1 << bit) - 1, level * span + (1 << bit)))
    return found


def dac_codes():
    """Codes of one DC sweep: both ends, then both sides of every carry."""
    return [0, dco.FINE_MAX] + [code for pair in carries() for code in pair]


def dac_steps(currents):
    """(LSB in A, {above: DNL in LSB} at every carry) of one seed's currents into the held vring, {code: A}.
    The LSB comes from the seed's own end points; a current that does not rise from code 0 to full scale, or
    a missing or non-finite code, fails."""
    for code in dac_codes():
        if code not in currents:
            raise ValueError(f"no current at fine code {code}")
        if not math.isfinite(currents[code]):
            raise ValueError(f"the current at fine code {code} is {currents[code]!r}")
    lsb = (currents[dco.FINE_MAX] - currents[0]) / dco.FINE_MAX
    if not lsb > 0:
        raise ValueError(f"the current does not rise from fine 0 to {dco.FINE_MAX} ({lsb:.4g} A a code)")
    return lsb, {above: (currents[above] - currents[below]) / lsb - 1 for below, above in carries()}


def dac_summary(steps):
    """Worst DNL, its seed and carry, the highest DNL and the count of non-monotonic carries over
    {seed: {above: DNL}}; a carry whose current does not rise (DNL at or below -1) counts once."""
    if not steps:
        raise ValueError("no seeds")
    worst, high, falling = None, None, 0
    for seed, per_carry in steps.items():
        if set(per_carry) != {above for _, above in carries()}:
            raise ValueError(f"seed {seed}: the carries are not complete")
        for above, value in per_carry.items():
            if not math.isfinite(value):
                raise ValueError(f"seed {seed}: DNL at {above} is {value!r}")
            falling += value <= -1
            if worst is None or value < worst[0]:
                worst = (value, seed, above)
            high = value if high is None else max(high, value)
    return {"dnl": worst[0], "seed": worst[1], "carry": worst[2], "dnl_high": high, "nonmonotonic": falling}


def pin_levels(code):
    """Levels (0 or 1) of the DAC's active-low pins, fine_t_n14..0 then fine_b_n5..0, at a fine code."""
    thermometer, binary = dco.fine_pins(code)
    return thermometer + binary


def read_dac_sweep(text, codes, pins, vdd, tolerance=0.1):
    """{code: current into the held vring} from a DC sweep written by wrdata with wr_singlescale: the sweep
    index (SUBSTEPS a code), the current, then the voltage of each DAC pin, in the order of pin_levels. Every
    code's row must be there once, with every pin within tolerance of vdd of its level; anything else fails."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1:
                continue
            raise ValueError(f"line {number}: not a row of numbers: {line[:60]!r}") from None
        if len(values) != 2 + len(pins) or not all(math.isfinite(value) for value in values):
            raise ValueError(f"line {number}: expected {2 + len(pins)} finite numbers")
        rows.append(values)
    found = {}
    for values in rows:
        position = values[0] / SUBSTEPS
        index = round(position)
        if abs(position - index) > 1e-6:
            continue
        if not 0 <= index < len(codes) or index in found:
            raise ValueError(f"sweep index {values[0]:g} is outside the codes or repeated")
        levels = pin_levels(codes[index])
        for column, (name, level) in enumerate(zip(pins, levels), 2):
            if abs(values[column] - vdd * level) > tolerance * vdd:
                raise ValueError(f"fine code {codes[index]}: {name} at {values[column]:.3f} V, not {vdd * level:.3f} V")
        found[index] = values[1]
    if len(found) != len(codes):
        raise ValueError(f"{len(found)} of {len(codes)} codes in the sweep")
    return {code: found[index] for index, code in enumerate(codes)}


# range

def range_summary(per_seed, seeds=SEEDS):
    """Highest band-0 fine-0 and lowest band-31 full-scale frequency over {seed: (low, high)} in Hz, with their
    seeds; every seed must be there once with positive finite frequencies."""
    if sorted(per_seed) != sorted(seeds):
        raise ValueError(f"seeds {sorted(per_seed)} are not {list(seeds)}")
    for seed, pair in per_seed.items():
        if len(pair) != 2 or not all(np.isfinite(value) and value > 0 for value in pair):
            raise ValueError(f"seed {seed}: frequencies {pair!r}")
    low = max(per_seed, key=lambda seed: per_seed[seed][0])
    high = min(per_seed, key=lambda seed: per_seed[seed][1])
    return {"fmin": per_seed[low][0], "fmin_seed": low, "fmax": per_seed[high][1], "fmax_seed": high}
