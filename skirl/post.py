import os
import sys

import numpy as np


def default_raw(filename):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise FileNotFoundError(f"no raw file given and SIGNOFF_DIR is not set for {filename}")
    return os.path.join(folder, filename)


def report(program, compute):
    """Print the figures that compute() returns as name = value, or fail with exit status 1."""
    try:
        results = compute()
        for name, value in results.items():
            if not np.isfinite(value):
                raise ValueError(f"{name} is {value}")
    except (OSError, ValueError) as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0
