import math
import os
import sys
from pathlib import Path

from measure import MeasureError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasureError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def environment_number(name):
    text = os.environ.get(name)
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not set to a number ({text!r})") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {text}")
    return value


def emit(figures):
    # Print nothing unless every figure is good, so that a failed run leaves no partial result.
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main):
    try:
        main()
    except MeasureError as error:
        sys.exit(f"{Path(sys.argv[0]).name}: {error}")
