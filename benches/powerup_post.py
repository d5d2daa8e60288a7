"""Power-up bench figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402
import stress  # noqa: E402
from measure import MeasureError  # noqa: E402


def figures(waves, found):
    mos, npn, count = stress.worst_stress(waves, found)
    if count["mos"] == 0 or count["npn"] == 0:
        raise MeasureError(f"found {count['mos']} MOS and {count['npn']} npn devices")
    print(f"largest hv MOS voltage in {mos[1]}, largest npn VCE in {npn[1]}", flush=True)
    return {"hv_max_v": mos[0], "vce_max_v": npn[0]}


def main():
    waves, found = stress.load_run(os.environ.get("SIGNOFF_DIR", "."), "powerup.raw")
    for name, value in figures(waves, found).items():
        measure.emit(name, value)


if __name__ == "__main__":
    measure.run(main)
