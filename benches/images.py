#!/usr/bin/env python3
"""Seeded images of sixteen codes for the whole-column frame (make images)."""

import sys
from pathlib import Path

import numpy as np

from gen_column_data import sources

# one seed an image, so every run draws the same codes
IMAGE_SEEDS = {"image1": 1, "image2": 2, "image3": 3}
ROWS = 16
COLUMN_DECK = Path(__file__).with_name("column.sp")
DATA_INCLUDE = ".include benches/parts/column_data.spice"


def image_codes(seed):
    """Random mid codes, with a 0 to 255 step on neighbouring rows and one darkest lit row."""
    rng = np.random.default_rng(seed)
    codes = [int(code) for code in rng.integers(3, 254, size=ROWS)]

    step_row = int(rng.integers(0, ROWS - 1))
    first, second = (0, 255) if rng.random() < 0.5 else (255, 0)
    codes[step_row], codes[step_row + 1] = first, second

    free_rows = [row for row in range(ROWS) if row not in (step_row, step_row + 1)]
    codes[int(rng.choice(free_rows))] = int(rng.choice([1, 2]))
    return codes


def deck(name):
    """The column bench with this image's data sources in place of its own."""
    text = COLUMN_DECK.read_text()
    if DATA_INCLUDE not in text:
        raise SystemExit(f"images: {COLUMN_DECK} has no line '{DATA_INCLUDE}'")
    title, rest = text.split("\n", 1)
    return (f"{title}, {name} (written by benches/images.py)\n"
            + rest.replace(DATA_INCLUDE, f".include build/images/{name}_data.spice"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: images.py OUTPUT_FOLDER")
    folder = Path(sys.argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, seed in IMAGE_SEEDS.items():
        (folder / f"{name}_data.spice").write_text(sources(image_codes(seed)))
        (folder / f"{name}.sp").write_text(deck(name))
        print(name, " ".join(str(code) for code in image_codes(seed)))
