"""Power-up bench figures"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402
import stress  # noqa: E402


def figures(waves, found):
    return stress.report(stress.device_stress(waves, found))


def main():
    waves, found = stress.load_run(os.environ.get("SIGNOFF_DIR", "."), "powerup.raw")
    for name, value in figures(waves, found).items():
        measure.emit(name, value)


if __name__ == "__main__":
    measure.run(main)
