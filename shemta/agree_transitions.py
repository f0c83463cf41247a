"""Readings of chosen transitions on transistors at one corner."""

import os
import sys

from shemta import corner as corners

READINGS = ("direct", "inverted")


def reading_deck(corner, transition, reading):
    """The agree deck with a controller that starts the given transition and reading."""
    # Save the transition lines and read them with the counts
    return corners.cosim_deck(
        corner, corners.ROOT / "benches" / "agree.sp", corner.folder / f"transition{transition}" / reading,
        corners.ROOT / "build" / f"agree_transition{transition}_{reading}.vvp", replace=(
            ("+ v(xadc.s_int)", "+ v(mct3) v(mct2) v(mct1) v(mct0) v(xadc.s_int)"),
            ("meas tran clip_flag", "let transition = (v(mct3) gt half)*8 + (v(mct2) gt half)*4"
                                    " + (v(mct1) gt half)*2 + (v(mct0) gt half)\n"
                                    "meas tran mct find transition at=$&tread\nmeas tran clip_flag"),
        ))


def main():
    corner = corners.corner_from_environment()
    transitions = [int(word) for word in sys.argv[1:]]
    print(f"agree transitions {transitions} at {corner.name}")

    # Start every reading at once
    runs = {}
    for transition in transitions:
        for reading in READINGS:
            deck = reading_deck(corner, transition, reading)
            runs[transition, reading] = (corners.start(deck), deck)

    # Wait for each and report its count with its CPU time
    # The deck's switch-order margin follows the MSB line, which these transitions leave still.
    for (transition, reading), (process, deck) in runs.items():
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        seconds = usage.ru_utime + usage.ru_stime
        figures = corners.finish(process, deck)
        count_name = "count_d" if reading == "direct" else "count_i"
        count = corners.figure(figures, count_name, deck)
        published = corners.figure(figures, "mct", deck)
        if published != transition:
            raise RuntimeError(f"{deck}: read transition {published:.0f}, not {transition}")
        print(f"{count_name}_{transition} = {count:.0f}")
        print(f"cpu_s_{reading}_{transition} = {seconds:.0f}")


if __name__ == "__main__":
    corners.run_command(main, "agree_transitions")
