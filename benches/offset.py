import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sabrel import bench, offset


def measure(setting):
    found = offset.find_code(setting, outputs=True)
    code = found["code"]
    vp, vn = found["outputs"]
    # below the op's precision
    offset_mv = round(offset.differential_mv(vp, vn), 4) + 0.0
    return {"offset_mv": offset_mv,
            "offset_code": code}


if __name__ == "__main__":
    bench.main(measure)
