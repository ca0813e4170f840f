#!/usr/bin/env python3
"""Write doc/images.md from a `make images` run: one line a frame, a stopped frame as a miss."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from images import IMAGE_SEEDS, image_codes  # noqa: E402

FRAMES = [("image1", "tt"), ("image2", "tt"), ("image3", "tt"), ("image1", "slow"), ("image1", "fast")]
FIGURES = ["function", "inl", "worst_error", "black_peak"]
STOP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")


FIGURE = re.compile(r"^(\w+) = ([-0-9.eE+]+)$", re.M)


def read_figures(run, image, corner):
    """Figures that benches/pulses.py printed for one frame, or None if it printed none."""
    log = run / "spec" / image / corner / "post.log"
    if not log.is_file():
        return None
    figures = {name: float(value) for name, value in FIGURE.findall(log.read_text(errors="replace"))}
    needed = ["pixels_ok", "pw_inl_pct", "worst_error_pct", "black_peak_v"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SystemExit(f"images_table: {log} lacks {', '.join(missing)}")
    return [figures[name] for name in needed]


def stop_time(run, image, corner):
    log = run / "spec" / image / corner / "run.log"
    if not log.is_file():
        return None
    match = STOP.search(log.read_text(errors="replace"))
    return float(match.group(1)) if match else None


def frame_line(run, image, corner):
    figures = read_figures(run, image, corner)
    if figures is not None:
        ok, inl, worst, peak = figures
        status = "met" if ok >= 16 and inl <= 1.5 and worst <= 1.0 and peak <= 0.3 else "missed"
        return f"| {image} | {corner} | {ok:.0f} | {inl:.3f} | {worst:.3f} | {peak:.3f} | {status} |"
    stopped = stop_time(run, image, corner)
    if stopped is None:
        raise SystemExit(f"images_table: {image} at {corner} has no figures and no stop in its log")
    return f"| {image} | {corner} | | | | | missed: stopped at {stopped * 1e6:.2f} us |"


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: images_table.py RUN_FOLDER RUN_NAME OUTPUT")
    run, run_name, output = Path(arguments[0]), arguments[1], Path(arguments[2])
    lines = [
        "# Column frames on seeded images",
        "",
        "<!-- written by scripts/images_table.py from a `make images` run -->",
        "",
        "The column bench is run on three images of sixteen codes drawn from fixed seeds by "
        "benches/images.py, outside CI. Each image holds code 0 beside code 255 (a full-scale step "
        "between rows) and code 1 or 2. The first image runs at every corner and the other two at "
        "typical. Every pixel is the extracted array, every other block its schematic.",
        "",
        "| Image | Codes, row 0 first |",
        "| --- | --- |",
    ]
    lines += [f"| {name} | {' '.join(str(code) for code in image_codes(seed))} |"
              for name, seed in IMAGE_SEEDS.items()]
    lines += [
        "",
        f"The figures below come from {run_name}. INL is taken through the lowest "
        "and highest lit codes of the image, the worst error is the largest distance of a lit pulse "
        "from (k - 0.5) x 156.25 ns, and the black peak is the highest code-0 anode.",
        "",
        "| Image | Corner | Pixels within 2% FS | INL (% FS) | Worst error (% FS) | Black peak (V) | Status |",
        "| --- | --- | --- | --- | --- | --- | --- |",
    ]
    lines += [frame_line(run, image, corner) for image, corner in FRAMES]
    lines += [
        "",
        "A frame that stopped with \"timestep too small\" is a listed miss with its stop time. The stops "
        "examined so far came as a pixel's output latch flipped, and the failure note \"Whole-column "
        "frame stopped with timestep too small\" records what was tried.",
    ]
    output.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
