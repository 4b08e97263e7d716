"""Counter through the stock OpenROAD flow, judged at the slow and fast corners"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
from run_flow import ROOT, FlowError, run  # noqa: E402

DEFAULT_RUN = ROOT / "build" / "flow_run"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_RUN).resolve()
    try:
        figures = run(folder)
    except (FlowError, OSError, ValueError) as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
