#!/usr/bin/env python3
"""Capacitor array coupling and trim"""

import math
import re
import sys
from collections import defaultdict
from pathlib import Path

UNIT_UM = 7.2
# cap_cmim at tt, as the kit's model computes it
AREA_F_PER_UM2 = 1.5e-15
PERIMETER_F_PER_UM = 40e-18
# top-plate switches on A, 41 fF at tt with the resets open (AC run of top_switch)
JUNCTION_F = 41e-15
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def number(word):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnuma]?)", word)
    if not match:
        raise ValueError(f"cannot read the value '{word}'")
    return float(match[1]) * SCALE.get(match[2], 1.0)


def mim(side_um):
    return AREA_F_PER_UM2 * side_um**2 + PERIMETER_F_PER_UM * 4 * side_um


def read(path):
    """Capacitors between net pairs, and the cap_cmim devices as (top, bottom, side in um)."""
    wires, devices = defaultdict(float), []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower().startswith("cw"):
            wires[frozenset(words[1:3])] += number(words[3])
        elif words[0][0] in "Xx" and "cap_cmim" in words:
            sizes = dict(word.split("=") for word in words if "=" in word)
            width, length = number(sizes["w"]) * 1e6, number(sizes["l"]) * 1e6
            if not math.isclose(width, length):
                raise ValueError(f"{path}: {words[0]} is not square")
            devices.append((words[1], words[2], width))
    if not wires or not devices:
        raise ValueError(f"{path}: no capacitors or no cap_cmim devices")
    return wires, devices


def figure(name, value):
    print(f"{name} = {value:.4f}")


def main():
    path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/cdac_array.spice")
    print(f"reading {path}")
    wires, devices = read(path)
    unit = mim(UNIT_UM)
    units = defaultdict(int)
    for top, bottom, side in devices:
        if math.isclose(side, UNIT_UM):
            units[top, bottom] += 1
    switched = sorted({net for pair in wires for net in pair if re.fullmatch(r"[bt]_[pn]\d?", net)}
                      | {bottom for _, bottom in units if re.fullmatch(r"[bt]_[pn]\d?", bottom)})

    def wire(a, b):
        return wires.get(frozenset((a, b)), 0.0)

    # Share of each unit's own plate fringe, then what is left over on every switched net
    worst, worst_total, fringe = {}, 0.0, {}
    for side in "pn":
        x = f"x_{side}"
        own = [net for net in switched if units[x, net]]
        fringe[side] = sum(wire(x, net) for net in own) / sum(units[x, net] for net in own)
        figure(f"{x}_unit_fringe_ff", fringe[side] * 1e15)
        for net in switched:
            left = wire(x, net) - units[x, net] * fringe[side]
            if wire(x, net):
                print(f"  {net} to {x}: {wire(x, net) * 1e15:.4f} fF, {left * 1e15:+.4f} fF beyond the units' share")
            if abs(left) > abs(worst.get(x, (0.0, ""))[0]):
                worst[x] = (left, net)
            worst_total = max(worst_total, wire(x, net))
        figure(f"coupling_{x}_max_ff", abs(worst[x][0]) * 1e15)
    figure("coupling_x_max_ff", max(abs(value) for value, _ in worst.values()) * 1e15)
    figure("coupling_x_total_max_ff", worst_total * 1e15)

    # Parasitics on x and a, bridge and C_A, and the trim that gives C_A = 31 Cb scaled by the unit sizes.
    # A couples to the other side's X too, which the differential output sees against the bridge.
    sides = {}
    for side, other in ("pn", "np"):
        x, a, x_other = f"x_{side}", f"a_{side}", f"x_{other}"
        for net in (x, a):
            total = sum(value for pair, value in wires.items() if net in pair)
            grounded = sum(wire(net, other) for other in ("vssa", "untied_substrate"))
            figure(f"wiring_{net}_ff", total * 1e15)
            figure(f"wiring_{net}_ground_ff", grounded * 1e15)
        lsb = [net for net in switched if units[a, net]]
        lsb_unit = unit + sum(wire(a, net) for net in lsb) / sum(units[a, net] for net in lsb)
        own = [net for net in switched if units[x, net]]
        msb_unit = unit + fringe[side] - sum(wire(x_other, net) for net in own) / sum(units[x, net] for net in own)
        bridge = units[x, a] * unit + wire(x, a)
        transfer = bridge - wire(x_other, a)
        trim = [mim(size) for top, bottom, size in devices if top == a and not math.isclose(size, UNIT_UM)]
        c_a = (sum(mim(size) for top, bottom, size in devices if a in (top, bottom) and top != x)
               + sum(value for pair, value in wires.items() if a in pair and x not in pair) + JUNCTION_F)
        target = 32 * lsb_unit * transfer / msb_unit - bridge
        figure(f"bridge_{side}_ff", bridge * 1e15)
        figure(f"c_a_{side}_units", c_a / unit)
        figure(f"c_a_{side}_target_units", target / unit)
        sides[side] = target - (c_a - sum(trim))
    need = sum(sides.values()) / 2
    if need <= 0:
        raise ValueError(f"C_A is {-need * 1e15:.1f} fF over its target without the trim, so a shunt unit must go")
    side_um = (-PERIMETER_F_PER_UM * 4 + math.sqrt((PERIMETER_F_PER_UM * 4) ** 2 + 4 * AREA_F_PER_UM2 * need)) / (2 * AREA_F_PER_UM2)
    figure("trim_ff", need * 1e15)
    figure("trim_side_um", side_um)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, KeyError, ZeroDivisionError) as error:
        sys.exit(f"array_coupling: {error}")
