# Deliberate test bug: this script damages a built layout on purpose.
# It deletes the ptap1 guard ring of hbt_quad, so the geometry check must fail on the result.
import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    taps = [cell for cell in layout.each_cell() if cell.name.startswith("ptap1")]
    if not taps:
        sys.exit(f"{path}: no ptap1 cell to delete")

    # prune each tap cell with its instances, so that no orphan becomes a second top cell
    for cell in taps:
        layout.prune_cell(cell.cell_index(), -1)
    layout.write(path)
    print(f"{path}: deleted {len(taps)} ptap1 cells and their instances")


if __name__ == "__main__":
    main(sys.argv[1])
