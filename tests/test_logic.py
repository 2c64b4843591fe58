# =============================================================================
# test_logic.py  Result parsing of the logic bench
# =============================================================================

import sys

import pytest

from benches import logic

LOG = '''plan: 144 reads, 8 idle cycles, 1616 checks, DT_NS 0.050
FAIL 25.000 ns  cycle 0  read A=00 TEST=0 high 4.4 ns: Q = 1021, expected 0000
checks: 1616 planned, 1616 made, 1613 passed
failures = 3
tb/rom_ctrl_tb.sv:403: $finish called at 1233000 (1ps)
'''


def python(code):
    return [sys.executable, '-c', code]


# -----------------------------------------------------------------------------
# Result lines
# -----------------------------------------------------------------------------

def test_known_log_gives_its_number():
    assert logic.read_figure(LOG, 'failures') == 3
    assert logic.read_figure('unknowns = 0\n', 'unknowns') == 0


def test_missing_line_fails():
    with pytest.raises(logic.LogicError):
        logic.read_figure(LOG.replace('failures = 3', ''), 'failures')
    with pytest.raises(logic.LogicError):
        logic.read_figure('', 'unknowns')


@pytest.mark.parametrize('line', ['failures = ', 'failures = x', 'failures = 3 of 5',
                                  'failures = -1', 'failures = 2.5'])
def test_garbled_line_fails(line):
    with pytest.raises(logic.LogicError):
        logic.read_figure(LOG.replace('failures = 3', line), 'failures')


def test_second_line_fails():
    with pytest.raises(logic.LogicError):
        logic.read_figure(LOG + 'failures = 0\n', 'failures')


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def test_clean_run_gives_its_log(tmp_path):
    text = logic.simulate(python('print("failures = 0")'), tmp_path / 'run.log', 10)
    assert logic.read_figure(text, 'failures') == 0


def test_crash_fails_even_with_a_result_line(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.simulate(python('print("failures = 0"); raise SystemExit(3)'),
                       tmp_path / 'run.log', 10)


def test_time_out_fails(tmp_path):
    with pytest.raises(logic.LogicError, match='timed out'):
        logic.simulate(python('import time; time.sleep(30)'), tmp_path / 'run.log', 0.5)


def test_missing_simulator_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.simulate(['no-such-simulator'], tmp_path / 'run.log', 10)


def test_failed_run_prints_no_figure(tmp_path, monkeypatch, capsys):
    def broken(folder):
        raise logic.LogicError('vvp exited with 1')

    monkeypatch.setenv('SIGNOFF_DIR', str(tmp_path))
    monkeypatch.setattr(logic, 'JOBS', (('verilator_failures', lambda folder: 0),
                                        ('icarus_failures',    broken),
                                        ('reset_unknowns',     lambda folder: 2)))
    assert logic.main() != 0
    printed = capsys.readouterr().out
    assert printed == 'verilator_failures = 0\nreset_unknowns = 2\n'


# -----------------------------------------------------------------------------
# Gate job
# -----------------------------------------------------------------------------

CELL = '''module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
	reg notifier;
	wire delayed_D, delayed_RESET_B, delayed_CLK;
	ihp_dff_r (int_fwire_IQ, notifier, delayed_CLK, delayed_D, int_fwire_r, xcr_0);
	specify
		(posedge CLK => (Q : D)) = (0.0,0.0);
		$setuphold (posedge CLK, posedge D, 0.0, 0.0, notifier,,, delayed_CLK, delayed_D);
	endspecify
endmodule
'''


def test_untimed_models_drive_the_delayed_wires(tmp_path):
    source = tmp_path / 'cells.v'
    source.write_text(CELL)
    text = open(logic.untimed_models(str(source), str(tmp_path / 'untimed.v'))).read()
    assert 'specify' not in text and '$setuphold' not in text
    for pin in ('D', 'RESET_B', 'CLK'):
        assert f'assign delayed_{pin} = {pin};' in text


def test_models_of_another_shape_fail(tmp_path):
    source = tmp_path / 'cells.v'
    source.write_text(CELL.replace('\tspecify', '\t// specify'))
    with pytest.raises(logic.LogicError):
        logic.untimed_models(str(source), str(tmp_path / 'untimed.v'))


def test_gate_job_without_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, 'GATES_NETLIST', str(tmp_path / 'rom_ctrl_gates.v'))
    with pytest.raises(logic.LogicError, match='make ctrl'):
        logic.gates(str(tmp_path))


def test_job_may_print_several_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv('SIGNOFF_DIR', str(tmp_path))
    monkeypatch.setattr(logic, 'JOBS', (('gates_failures',
                                         lambda folder: {'gates_failures': 0,
                                                         'gates_checks': 3996}),))
    assert logic.main() == 0
    assert capsys.readouterr().out == 'gates_failures = 0\ngates_checks = 3996\n'
