"""f0 and Q of the ac bench's response"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import measure  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("ac_post: SIGNOFF_DIR is unset, so there is no run to read")

    # read the complex response and find the 90-degree point
    try:
        freq, data = measure.read_wrdata(Path(folder) / "ac_vod.txt", ["vod"])
        f0, q = measure.f0_and_q(freq, data["vod"])
    except ValueError as error:
        sys.exit(f"ac_post: {error}")
    print(f"f0_mhz = {f0 / 1e6:.4f}")
    print(f"q = {q:.4f}")


if __name__ == "__main__":
    main()
