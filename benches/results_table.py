# =============================================================================
# results_table.py  Datasheet results table from a sign-off run
# =============================================================================

import argparse
import csv
import sys
import tomllib

CORNERS = ('tt', 'ss', 'ff', 'sf', 'fs')
CONFIGS = ('signoff/rom.limits.toml', 'signoff/rom.toml')


class TableError(ValueError):
    pass


def rows_of(paths=CONFIGS):
    """Each [[spec]] row with its bound, in file order."""
    rows = []
    for path in paths:
        with open(path, 'rb') as handle:
            rows += tomllib.load(handle).get('spec', [])
    return rows


def worst_by_corner(values_path, rows):
    """{row: {corner: (value, where, netlist)}}, the worst value of each
    corner against the row's bound."""
    limits = {row['name']: row for row in rows}
    found = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            name = record['row']
            if name not in limits:
                continue
            try:
                value = float(record['value'])
            except ValueError:
                raise TableError(f'{values_path}: {name} has value {record["value"]!r}')
            corner = record['where'].split()[0]
            upper = 'max' in limits[name]
            kept = found.setdefault(name, {}).get(corner)
            if kept is None or (value > kept[0] if upper else value < kept[0]):
                found[name][corner] = (value, record['where'], record['netlist'])
    return found


def number(value):
    if abs(value) >= 100:
        return f'{value:.0f}'
    return f'{value:.4g}' if abs(value) < 10 else f'{value:.3g}'


def table(values_path, rows=None):
    rows = rows or rows_of()
    found = worst_by_corner(values_path, rows)
    lines = ['.. list-table::', '   :header-rows: 1', '',
             '   * - Row', '     - Limit'] + [f'     - {corner}' for corner in CORNERS] + ['     - Bench']
    for row in rows:
        name = row['name']
        if name not in found:
            continue
        bound = f'<= {row["max"]:g}' if 'max' in row else f'>= {row["min"]:g}'
        lines.append(f'   * - {name}{" (stretch)" if row.get("stretch") else ""}')
        lines.append(f'     - {bound} {row.get("unit", "")}'.rstrip())
        for corner in CORNERS:
            kept = found[name].get(corner)
            lines.append(f'     - {number(kept[0])}' if kept else '     -')
        lines.append(f'     - {row["figure"].split(".")[0]}')
    if not any(row['name'] in found for row in rows):
        raise TableError(f'{values_path}: no row of the configuration has a value')
    return '\n'.join(lines) + '\n'


def main(argv=None):
    parser = argparse.ArgumentParser(prog='results_table', description='Datasheet results table')
    parser.add_argument('values', help="a sign-off run's spec/values.csv")
    args = parser.parse_args(argv)
    try:
        print(table(args.values), end='')
    except (TableError, OSError) as error:
        print(f'results_table: {error}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
