# =============================================================================
# test_cone.py  Fan-in cone of the read control
# =============================================================================

import pytest

from rom import cone

LIBRARY = """\
.subckt inv Y A VDD VSS
XP Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN Y A VSS VSS sg13_lv_nmos w=0.74u l=130.00n ng=1 m=1
.ends
.subckt nand2 Y A B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n m=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=130.00n m=1
XN0 Y A n1 VSS sg13_lv_nmos w=740n l=130.00n m=1
XN1 n1 B VSS VSS sg13_lv_nmos w=740n l=130.00n m=2
.ends
"""

DESIGN = """\
* two outputs from a shared input
.subckt top A B C W X Z VDD VSS
Xa na A VDD VSS inv
Xb W na B VDD VSS nand2
Xc X na C VDD VSS nand2
Xd Z C
+ B VDD VSS nand2
.ends
"""


@pytest.fixture
def files(tmp_path):
    library = tmp_path / 'cells.spice'
    library.write_text(LIBRARY)
    design = tmp_path / 'design.spice'
    design.write_text(f'.include "{library.name}"\n' + DESIGN)
    return str(design), str(library)


def test_cone_keeps_the_drivers_of_one_output(files):
    text, ports = cone.cone_netlist(*files, 'top', ['W'], 'cut')
    lines = text.splitlines()
    assert ports == ['A', 'B', 'W', 'VDD', 'VSS']
    assert '.subckt cut A B W VDD VSS' in lines
    assert 'Xa na A VDD VSS inv' in lines and 'Xb W na B VDD VSS nand2' in lines
    assert not any(line.startswith(('Xc ', 'Xd ')) for line in lines)


def test_dropped_gates_come_back_as_lumped_loads(files):
    text, ports = cone.cone_netlist(*files, 'top', ['W'], 'cut')
    loads = sorted(line for line in text.splitlines() if line.startswith('XLOAD'))
    # Xc hangs input A of a nand2 on na; Xd hangs input B (two NMOS fingers) on B
    assert loads == ['XLOAD0 VSS B VSS VSS sg13_lv_nmos w=1.48u l=130.00n',
                     'XLOAD1 VDD B VDD VDD sg13_lv_pmos w=1.12u l=130.00n',
                     'XLOAD2 VSS na VSS VSS sg13_lv_nmos w=0.74u l=130.00n',
                     'XLOAD3 VDD na VDD VDD sg13_lv_pmos w=1.12u l=130.00n']


def test_inputs_keep_the_order_of_the_ports(files):
    text, ports = cone.cone_netlist(*files, 'top', ['Z', 'X'], 'cut')
    assert ports == ['A', 'B', 'C', 'Z', 'X', 'VDD', 'VSS']


def test_pins_are_told_apart_by_their_channel_terminals(files):
    library = cone.subcircuits(cone.netlist_lines(files[1]))
    inputs, outputs, gates = cone.pin_roles(library, 'nand2')
    assert (inputs, outputs) == (['A', 'B'], ['Y'])
    assert gates['B'] == [('sg13_lv_pmos', '1.12u', '130.00n', '1'), ('sg13_lv_nmos', '740n', '130.00n', '2')]
    assert cone.micro('740n') == pytest.approx(0.74)
    assert cone.micro('1.12u') == pytest.approx(1.12)


def test_missing_or_garbled_input_fails(files, tmp_path):
    with pytest.raises(cone.ConeError, match='no port Q'):
        cone.cone_netlist(*files, 'top', ['Q'], 'cut')
    with pytest.raises(cone.ConeError, match='no subcircuit other'):
        cone.cone_netlist(*files, 'other', ['W'], 'cut')
    with pytest.raises(cone.ConeError, match='No such file'):
        cone.cone_netlist(str(tmp_path / 'none.spice'), files[1], 'top', ['W'], 'cut')
    broken = tmp_path / 'broken.spice'
    broken.write_text(DESIGN.replace('Xb W na B VDD VSS nand2', 'Xb W na VDD VSS nand2'))
    with pytest.raises(cone.ConeError, match='Xb has 4 nets, nand2 has 5 pins'):
        cone.cone_netlist(str(broken), files[1], 'top', ['W'], 'cut')
    broken.write_text(DESIGN.replace('Xb W na B', 'Xb W nb B'))
    with pytest.raises(cone.ConeError, match='net nb has no driver'):
        cone.cone_netlist(str(broken), files[1], 'top', ['W'], 'cut')
    broken.write_text(DESIGN.replace('.ends\n', ''))
    with pytest.raises(cone.ConeError, match='has no .ends'):
        cone.cone_netlist(str(broken), files[1], 'top', ['W'], 'cut')
    with pytest.raises(cone.ConeError, match='not a number'):
        cone.micro('wide')
