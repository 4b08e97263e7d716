"""Counter through the stock OpenROAD flow, judged at the slow and fast corners"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
from run_flow import main  # noqa: E402

if __name__ == "__main__":
    main(os.environ.get("SIGNOFF_DIR"))
