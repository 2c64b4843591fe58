# =============================================================================
# logic.py  Logic benches of the read control, Verilator and Icarus
# =============================================================================

import os
import re
import resource
import sys

from benches import tools

SOURCES = ['rtl/rom_delay.sv', 'rtl/rom_ctrl.sv', 'model/rom_model.sv', 'model/rom256x16.sv']
BENCH = 'tb/rom_ctrl_tb.sv'
RESET = 'tb/rom_reset_tb.sv'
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


JOBS = (('verilator_failures', verilator),
        ('icarus_failures',    icarus),
        ('reset_unknowns',     reset))


def main():
    folder = os.environ.get('SIGNOFF_DIR') or FOLDER
    os.makedirs(folder, exist_ok=True)
    failed = 0
    for figure, job in JOBS:
        try:
            value = job(folder)
        except LogicError as error:
            print(f'logic: {figure}: {error}', file=sys.stderr)
            failed += 1
            continue
        print(f'{figure} = {value}')
        sys.stdout.flush()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f'logic: {usage.ru_utime + usage.ru_stime:.1f} CPU-seconds', file=sys.stderr)
    return 1 if failed else 0


if __name__ == '__main__':
    sys.exit(main())
