import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))
from dac6_binary_plots import grouping_map  # noqa: E402
from dac6_unary_layout import render  # noqa: E402
from huesteer import grouping  # noqa: E402

if __name__ == "__main__":
    grouping_map(grouping.build("segmented", 6, 3), ROOT / "doc" / "dac6_segmented_grouping.png")
    render(ROOT / "build" / "gds" / "dac6_segmented.gds", ROOT / "doc" / "dac6_segmented_layout.png")
