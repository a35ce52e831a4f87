# Deliberate test bug: this script damages a built layout on purpose.
# It moves the right side bar of a stand-alone guard ring up by one grid step, 450 nm, which
# opens a gap at the ring's lower right corner, so the geometry check must fail on the result.
import sys

import klayout.db as db

STEP = 450


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    bars = [inst for inst in top.each_inst() if inst.cell.name.split("$")[0] in ("ptap1", "ntap1")]
    upright = [inst for inst in bars if inst.bbox().height() > inst.bbox().width()]
    if not upright:
        sys.exit(f"{path}: no side bar of a ring to move")
    right = max(upright, key=lambda inst: inst.bbox().left)
    right.transform(db.Trans(0, round(STEP / (layout.dbu * 1000))))
    layout.write(path)
    print(f"{path}: moved the ring's right bar {STEP} nm up")


if __name__ == "__main__":
    main(sys.argv[1])
