import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sabrel import bench


def measure(setting):
    figures = {}
    for range_name in ("low", "high"):
        choice = bench.find_code(setting, range_name, every_code=True)
        figures[f"{range_name}_error_pct"] = choice["error_pct"]
        figures[f"{range_name}_signed_error_pct"] = choice["signed_error_pct"]
        figures[f"{range_name}_code"] = choice["code"]
        figures[f"{range_name}_fc_mhz"] = choice["fc"] / 1e6
        figures[f"{range_name}_step_pct"] = choice["step_pct"]
        figures[f"{range_name}_largest_step_pct"] = choice["largest_step_pct"]
        figures[f"{range_name}_peaking_db"] = choice["peaking_db"]
        figures[f"{range_name}_q"] = choice["q"]
        figures[f"{range_name}_fc_code0_mhz"] = choice["fc_all"][0] / 1e6
        figures[f"{range_name}_fc_code63_mhz"] = choice["fc_all"][-1] / 1e6
        figures[f"{range_name}_rises"] = 1 if choice["first_fall"] is None else 0
        if choice["first_fall"] is not None:
            figures[f"{range_name}_first_fall_code"] = choice["first_fall"]
    figures["rises"] = min(figures["low_rises"], figures["high_rises"])
    return figures


if __name__ == "__main__":
    bench.main(measure)
