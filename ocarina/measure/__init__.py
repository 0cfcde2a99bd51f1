"""Post-processing of bench results: figures printed as 'name = number' lines."""

import os
import sys
from pathlib import Path

from ocarina.waveform import RawFileError


class MeasureError(Exception):
    pass


def result_dir():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    path = Path(folder)
    if not path.is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return path


def supply_voltage():
    text = os.environ.get("SIGNOFF_VDD", "")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set")
    try:
        vdd = float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD '{text}' is not a number") from None
    if not 0.5 <= vdd <= 5.0:
        raise MeasureError(f"SIGNOFF_VDD {vdd} V is not a supply voltage")
    return vdd


def format_figure(value):
    if isinstance(value, int):
        return str(value)
    text = f"{value:.4f}"
    return "0.0000" if float(text) == 0 else text


def run(measure):
    """Print the figures that measure() returns, or one error line and exit 1."""
    try:
        figures = measure()
    except (MeasureError, RawFileError) as exc:
        print(f"error: {exc}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
