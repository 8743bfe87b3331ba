"""Mean and sigma of a figure over the samples of a mismatch run, from each run's post log."""

import glob
import os
import re
import sys

import numpy as np


class SampleError(Exception):
    pass


def collect(folder, bench, names):
    """Values of each name, one per sample folder, in sample order."""
    logs = glob.glob(os.path.join(folder, "spec", bench, "*sample_*", "post.log"))
    if not logs:
        raise SampleError(f"no sample of bench {bench} under {folder}")
    logs.sort(key=lambda path: int(re.search(r"sample_(\d+)", path).group(1)))
    values = {name: [] for name in names}
    missing = []
    for path in logs:
        with open(path) as handle:
            text = handle.read()
        for name in names:
            found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, flags=re.M)
            if len(found) != 1:
                missing.append(f"{os.path.basename(os.path.dirname(path))} has no single {name}")
                continue
            values[name].append(float(found[0]))
    if missing:
        raise SampleError("; ".join(missing))
    return values


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if len(argv) < 3:
        print("usage: python -m ibazo.samples RUN_FOLDER BENCH NAME [NAME ...]", file=sys.stderr)
        return 2
    folder, bench, names = argv[0], argv[1], argv[2:]
    try:
        values = collect(folder, bench, names)
    except (SampleError, OSError, ValueError) as error:
        print(f"samples: error: {error}", file=sys.stderr)
        return 1
    for name in names:
        data = np.array(values[name])
        sigma = data.std(ddof=1) if len(data) > 1 else float("nan")
        print(f"{name}: {len(data)} samples, mean {data.mean():.2f}, sigma {sigma:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
