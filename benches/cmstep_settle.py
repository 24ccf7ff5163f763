# Post script of the cmstep bench: common-mode settling from the waveforms in $SIGNOFF_DIR
import os
import sys
from pathlib import Path

# Run the project's own source, also in a copy that signoff makes for a planted fault
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from davga_sizer.cmstep import main  # noqa: E402

sys.exit(main(Path(os.environ.get("SIGNOFF_DIR", "."))))
