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


# -----------------------------------------------------------------------------
# Port order of the built rom_ctrl against the macro's instance
# -----------------------------------------------------------------------------
# The macro connects rom_ctrl by position, so its .subckt line (built from the
# Makefile's port list) must hold exactly the macro's nets, in the order of the
# gate-level module's ports. Needs `make ctrl` first; a missing file fails.

def subckt_pins(path, name):
    with open(path) as handle:
        text = handle.read().replace('\n+', ' ')
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ['.subckt', name]:
            return words[2:]
    raise AssertionError(f'no .subckt {name} in {path}')


def test_built_rom_ctrl_ports_follow_the_macro_instance():
    import collections

    from rom import gen

    pins = subckt_pins('build/ctrl/rom_ctrl.spice', 'rom_ctrl')
    blank = collections.defaultdict(int)
    instance = next(line for line in gen.macro_netlist(blank).splitlines()
                    if line.startswith('XCTRL '))
    assert instance.split()[1:-1] == pins

    with open('build/ctrl/rom_ctrl_gates.v') as handle:
        header = next(line for line in handle if line.startswith('module rom_ctrl'))
    buses = header[header.index('(') + 1:header.index(')')].replace(',', ' ').split()
    signal_pins = [pin for pin in pins if pin not in ('VDD', 'VSS')]
    expanded = [pin for bus in buses for pin in signal_pins
                if pin.rstrip('0123456789') == bus]
    assert expanded == signal_pins
