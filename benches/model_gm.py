import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import model as model_bench
from sabrel import bench


def measure(setting):
    _, figures = model_bench.fit_tune(setting)
    return figures


if __name__ == "__main__":
    bench.main(measure)
