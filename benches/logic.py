# =============================================================================
# logic.py  Logic benches of the read control, RTL and gates
# =============================================================================

import os
import re
import resource
import sys

from benches import tools

SOURCES = ['rtl/rom_delay.sv', 'rtl/rom_ctrl.sv', 'model/rom_model.sv', 'model/rom256x16.sv']
BENCH = 'tb/rom_ctrl_tb.sv'
RESET = 'tb/rom_reset_tb.sv'
GATES_BENCH = 'tb/rom_ctrl_gates_tb.sv'
GATES_NETLIST = 'build/ctrl/rom_ctrl_gates.v'
KIT_VERILOG = 'ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog'
FOLDER = 'build/logic'
BUILD_LIMIT = 600              # seconds, wall clock
RUN_LIMIT = 600

# Icarus takes about 0.4 s a cycle at this step, so its bench reads each row
# once at each high time instead of every address.
ICARUS_PLAN = ['-Prom_ctrl_tb.DT_NS=0.05', '-Prom_ctrl_tb.EVERY_ADDRESS=0']


class LogicError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Runs and results
# -----------------------------------------------------------------------------

def simulate(command, log_path, limit):
    """Run a build or simulation with its output in log_path and return the
    output. A start failure, a non-zero exit or a time-out raises."""
    return tools.run_logged(command, log_path, limit, LogicError)


def read_figure(text, name):
    """The number on the one line 'name = N' of a log."""
    values = re.findall(rf'^\s*{name}\s*=(.*)$', text, re.MULTILINE)
    if not values:
        raise LogicError(f'no "{name} = N" line')
    if len(values) > 1:
        raise LogicError(f'{len(values)} "{name} = N" lines')
    value = values[0].strip()
    if not re.fullmatch(r'\d+', value):
        raise LogicError(f'garbled line "{name} ={values[0]}"')
    return int(value)


def fresh(path):
    """Drop a built file so that a failed build cannot leave an old one."""
    if os.path.exists(path):
        os.remove(path)
    return path


# -----------------------------------------------------------------------------
# Kit cell models
# -----------------------------------------------------------------------------
# Icarus cannot parse the specify blocks of the kit's cell models, and the
# flops clock through delayed_* copies of their inputs that only the
# $setuphold checks in those blocks drive. The gate job therefore simulates a
# copy with the specify blocks removed and each delayed_* wire assigned from
# its input. The blocks hold zero delays and timing checks only.

SPECIFY = re.compile(r'^\s*specify\b.*?^\s*endspecify\b[^\n]*\n', re.DOTALL | re.MULTILINE)
DELAYED = re.compile(r'^(\s*)wire\s+(delayed_\w+(?:\s*,\s*delayed_\w+)*)\s*;[^\n]*\n', re.MULTILINE)


def untimed_models(source, target):
    with open(source) as handle:
        text = handle.read()
    text, blocks = SPECIFY.subn('', text)
    if blocks == 0 or 'specify' in text:
        raise LogicError(f'{source}: specify blocks not found as expected')

    def assign(match):
        names = [name.strip() for name in match.group(2).split(',')]
        return match.group(0) + ''.join(f'{match.group(1)}assign {name} = {name[8:]};\n'
                                        for name in names)

    text, wires = DELAYED.subn(assign, text)
    if wires == 0 or re.search(r'\$setuphold|\$recrem', text):
        raise LogicError(f'{source}: delayed_* wires not found as expected')
    with open(target, 'w') as handle:
        handle.write(text)
    return target


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def verilator(folder):
    build = os.path.join(folder, 'verilator')
    binary = fresh(os.path.join(build, 'Vrom_ctrl_tb'))
    simulate(['verilator', '--binary', '--timing', '-j', '2', '--top-module', 'rom_ctrl_tb',
              '-Mdir', build, *SOURCES, BENCH],
             os.path.join(folder, 'verilator_build.log'), BUILD_LIMIT)
    text = simulate([binary], os.path.join(folder, 'verilator.log'), RUN_LIMIT)
    return read_figure(text, 'failures')


def icarus(folder):
    image = fresh(os.path.join(folder, 'rom_ctrl_tb.vvp'))
    simulate(['iverilog', '-g2012', '-s', 'rom_ctrl_tb', *ICARUS_PLAN, '-o', image,
              *SOURCES, BENCH],
             os.path.join(folder, 'icarus_build.log'), BUILD_LIMIT)
    text = simulate(['vvp', '-n', image], os.path.join(folder, 'icarus.log'), RUN_LIMIT)
    return read_figure(text, 'failures')


def reset(folder):
    image = fresh(os.path.join(folder, 'rom_reset_tb.vvp'))
    simulate(['iverilog', '-g2012', '-s', 'rom_reset_tb', '-o', image, *SOURCES, RESET],
             os.path.join(folder, 'reset_build.log'), BUILD_LIMIT)
    text = simulate(['vvp', '-n', image], os.path.join(folder, 'reset.log'), RUN_LIMIT)
    return read_figure(text, 'unknowns')


# The synthesised netlist on the kit's cell models, in Icarus for its X
# propagation. The netlist is built by make ctrl, not here.
def gates(folder):
    if not os.path.exists(GATES_NETLIST):
        raise LogicError(f'{GATES_NETLIST} is missing; make ctrl writes it')
    kit = os.path.join(os.environ.get('PDK_ROOT') or '/opt/pdk', KIT_VERILOG)
    models = untimed_models(os.path.join(kit, 'sg13g2_stdcell.v'),
                            os.path.join(folder, 'sg13g2_stdcell_untimed.v'))
    image = fresh(os.path.join(folder, 'rom_ctrl_gates_tb.vvp'))
    simulate(['iverilog', '-g2012', '-s', 'rom_ctrl_gates_tb', '-o', image,
              models, os.path.join(kit, 'sg13g2_udp.v'), GATES_NETLIST, GATES_BENCH],
             os.path.join(folder, 'gates_build.log'), BUILD_LIMIT)
    text = simulate(['vvp', '-n', image], os.path.join(folder, 'gates.log'), RUN_LIMIT)
    return {'gates_failures': read_figure(text, 'failures'),
            'gates_checks':   read_figure(text, 'checks')}


JOBS = (('verilator_failures', verilator),
        ('icarus_failures',    icarus),
        ('reset_unknowns',     reset),
        ('gates_failures',     gates))


def main():
    folder = os.environ.get('SIGNOFF_DIR') or FOLDER
    os.makedirs(folder, exist_ok=True)
    failed = 0
    for figure, job in JOBS:
        try:
            value = job(folder)
        except (LogicError, OSError) as error:
            print(f'logic: {figure}: {error}', file=sys.stderr)
            failed += 1
            continue
        figures = value if isinstance(value, dict) else {figure: value}
        for name, number in figures.items():
            print(f'{name} = {number}')
        sys.stdout.flush()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f'logic: {usage.ru_utime + usage.ru_stime:.1f} CPU-seconds', file=sys.stderr)
    return 1 if failed else 0


if __name__ == '__main__':
    sys.exit(main())
