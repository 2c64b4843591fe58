# =============================================================================
# test_netlist.py  SPICE and gate-level Verilog of flow/yosys2spice.py
# =============================================================================

import importlib.util

import pytest

SPEC = importlib.util.spec_from_file_location('yosys2spice', 'flow/yosys2spice.py')
yosys2spice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(yosys2spice)

LIBRARY = {'sg13g2_nor2b_1': ['Y', 'A', 'B_N', 'VDD', 'VSS']}


def design(connections):
    return {'modules': {'top': {
        'ports': {'A': {'direction': 'input', 'bits': [2, 3]},
                  'Y': {'direction': 'output', 'bits': [4]}},
        'cells': {'u_gate': {'type': 'sg13g2_nor2b_1', 'connections': connections}},
        'netnames': {}}}}


GATE = design({'B_N': [3], 'A': [2], 'Y': [4]})


def test_both_views_hold_the_kit_pin_order():
    spice = yosys2spice.convert(GATE, 'top', LIBRARY)
    assert 'Xu_gate Y A0 A1 VDD VSS sg13g2_nor2b_1' in spice
    gates = yosys2spice.verilog(GATE, 'top', LIBRARY)
    assert 'sg13g2_nor2b_1 Xu_gate (.Y(Y), .A(A0), .B_N(A1));' in gates
    assert 'assign A0 = A[0];' in gates and 'assign A1 = A[1];' in gates
    assert 'input [1:0] A;' in gates and 'output Y;' in gates


def test_signal_on_a_supply_fails():
    tied = design({'B_N': ['1'], 'A': [2], 'Y': [4]})
    with pytest.raises(yosys2spice.NetlistError):
        yosys2spice.verilog(tied, 'top', LIBRARY)
