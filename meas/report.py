# Command line and figure output

import argparse
import glob
import math
import os
import sys
from pathlib import Path

from meas.wave import MeasError


class Parser(argparse.ArgumentParser):
    # Keep usage errors to one line on stderr, as for every other refusal.
    def error(self, message):
        raise MeasError(message)


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasError(f"SIGNOFF_DIR {folder} is not a folder")
    return Path(folder)


def matching(pattern):
    folder = run_dir()
    paths = sorted(Path(path) for path in glob.glob(str(folder / pattern)))
    if not paths:
        raise MeasError(f"no file matches {pattern} in {folder}")
    return paths


def progress(text):
    print(text.replace("=", ":"), flush=True)


def figures(values):
    # check every figure before printing any
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasError(f"{name} is not finite ({value})")
    for name, value in values.items():
        print(f"{name} = {value:.7g}", flush=True)


def run(program, main, argv=None):
    try:
        main(argv)
    except (MeasError, OSError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    return 0
