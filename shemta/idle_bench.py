"""Top plates through the controller's idle entry at the end of a test."""

from shemta import corner as corners


def main():
    corner = corners.corner_from_environment()
    print(f"idle entry at {corner.name}")
    deck = corners.cosim_deck(corner, corners.ROOT / "benches" / "idle.sp", corner.folder / "idle",
                              corners.ROOT / "build" / "idle_controller.vvp")
    figures = corners.finish(corners.start(deck), deck)
    for name in ("t_idle_us", "x_min_v", "x_max_v", "a_min_v", "a_max_v"):
        print(f"{name} = {corners.figure(figures, name, 'idle'):.4f}")


if __name__ == "__main__":
    corners.run_command(main, "idle")
