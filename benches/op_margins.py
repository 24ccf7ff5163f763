# Post script of the op bench: headroom margins from the operating point in $SIGNOFF_DIR
import sys
from pathlib import Path

# Run the project's own source, also in a copy that signoff makes for a planted fault
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "src"))

from davga_sizer.cli import main  # noqa: E402

sys.exit(main(["margins", "designs/vga.toml"]))
