# =============================================================================
# test_results_table.py  Datasheet table and plot inputs
# =============================================================================

import pytest

from benches import results_table

ROWS = [{'name': 'access_time', 'figure': 'read.tcq_ns', 'max': 5.0, 'unit': 'ns'},
        {'name': 'sense_margin', 'figure': 'read.margin_mv', 'min': 200, 'unit': 'mV'}]


def values(tmp_path, records):
    path = tmp_path / 'values.csv'
    path.write_text('row,where,value,unit,netlist\n'
                    + ''.join(f'{row},{where},{value},u,extracted\n' for row, where, value in records))
    return str(path)


@pytest.mark.parametrize('order', [1, -1])
def test_worst_of_a_corner_follows_the_bound_in_both_orders(tmp_path, order):
    records = [('access_time', 'ss temp=-40.0', 4.86), ('access_time', 'ss temp=105.0', 4.87),
               ('sense_margin', 'ss temp=-40.0', 468.0), ('sense_margin', 'ss temp=105.0', 462.0)]
    found = results_table.worst_by_corner(values(tmp_path, records[::order]), ROWS)
    assert found['access_time']['ss'][0] == pytest.approx(4.87)
    assert found['sense_margin']['ss'][0] == pytest.approx(462.0)


def test_table_places_each_corner_and_refuses_garbage(tmp_path):
    text = results_table.table(values(tmp_path, [('access_time', 'tt', 4.5)]), ROWS)
    assert '   * - access_time\n     - <= 5 ns\n     - 4.5\n     -\n' in text
    with pytest.raises(results_table.TableError):
        results_table.table(values(tmp_path, [('access_time', 'tt', 'nan?')]), ROWS)
    with pytest.raises(results_table.TableError):
        results_table.table(values(tmp_path, [('other_row', 'tt', 1.0)]), ROWS)


def test_trim_windows_of_the_procedure_line(tmp_path):
    from benches import plots
    path = tmp_path / 'command.log'
    path.write_text('x\nfull sweep: windows FPPPPPPF at vdd_min, PPPPPPPP at vdd_max (code 0 first), code 3\n')
    found = plots.windows(str(path))
    assert found[1.08] == [False] + [True] * 6 + [False]
    assert found[1.32] == [True] * 8
    path.write_text('full sweep: windows FPP at vdd_min\n')
    with pytest.raises(plots.PlotError):
        plots.windows(str(path))
