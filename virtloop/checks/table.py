import sys

from virtloop import command
from virtloop.datasheet import DatasheetError, read_table

STATUSES = {"met", "met (stretch)", "missed (stretch)", "missed"}
SCHEMATIC = " on the schematic"


def missed(path):
    """The rows of signoff's spec/table.md that miss a binding limit."""
    rows = read_table(path)
    for row in rows:
        status = row["Status"].replace(SCHEMATIC, "")
        if status not in STATUSES:
            raise DatasheetError(f"{path}: row '{row['Row']}' has the status '{row['Status']}'")
        row["Status"] = status
    return [row for row in rows if row["Status"] == "missed"]


def main(argv=None):
    parser = command.Parser(prog="python -m virtloop.checks.table",
                                     description="Fails when a signoff sim table holds a missed binding row.")
    parser.add_argument("table", help="spec/table.md of a signoff sim or run folder")
    parser.add_argument("--debug", action="store_true", help=command.DEBUG)
    args = parser.parse_args(argv)
    with command.reported("table", args.debug):
        rows = missed(args.table)
        for row in rows:
            print(f"table: missed, {row['Row']}: {row['Worst']} {row['Unit']} at {row['Where']}, limit {row['Limit']}")
        if rows:
            return 1
        print(f"table: every binding row of {args.table} is met")
        return 0
    return 1


if __name__ == "__main__":
    sys.exit(main())
