# =============================================================================
# flow.py  OpenROAD flow of the read control, route and slack
# =============================================================================

import json
import math
import os
import re
import resource
import shutil
import sys

from benches import tools

FLOW_HOME   = os.environ.get('FLOW_HOME', '/opt/orfs/flow')
CONFIG      = 'flow/orfs/config.mk'
SDC         = 'flow/orfs/constraint.sdc'
SLACK       = 'flow/orfs/slack.tcl'
NETLIST     = 'build/ctrl/rom_ctrl_syn.v'
FOLDER      = 'build/flow'
STAGES      = 'ihp-sg13g2/rom_ctrl/base'
THREADS     = 2
FLOW_LIMIT  = 1200             # seconds, wall clock
SLACK_LIMIT = 300

LIBERTY = {
    'slow': 'sg13g2_stdcell_slow_1p08V_125C.lib',
    'fast': 'sg13g2_stdcell_fast_1p32V_m40C.lib',
}


class FlowError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Report parsing
# -----------------------------------------------------------------------------

def worst_slack(text, kind):
    """The slack of OpenSTA's one 'worst slack max|min N' line, in ns."""
    values = re.findall(rf'^worst slack {kind}\s+(\S+)\s*$', text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f'{len(values)} "worst slack {kind}" lines')
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f'garbled worst slack {kind} "{values[0]}"') from None
    # OpenSTA prints a huge slack where nothing is constrained
    if not math.isfinite(value) or abs(value) > 1e3:
        raise FlowError(f'no constrained path for worst slack {kind} ({values[0]})')
    return value


def route_violations(text):
    """DRC errors and antenna violations after detailed routing, from the
    route step's metrics."""
    try:
        metrics = json.loads(text)
    except ValueError:
        raise FlowError('garbled route metrics') from None
    total = 0
    for key in ('detailedroute__route__drc_errors', 'detailedroute__antenna__violating__nets'):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f'route metrics have no count {key}')
        total += value
    return total


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f'{path}: {error.strerror}') from None


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def run(command, log_path, limit, env=None):
    """Run a tool with its output in log_path. A start failure, a non-zero
    exit or a time-out raises."""
    tools.run_logged(command, log_path, limit, FlowError, env)


def flow(root, work):
    """The stock flow from the yosys netlist to the routed block."""
    run(['make', '-C', work, '-f', os.path.join(FLOW_HOME, 'Makefile'),
         f'FLOW_HOME={FLOW_HOME}', f'DESIGN_CONFIG={os.path.join(root, CONFIG)}',
         f'WORK_HOME={work}', f'NUM_CORES={THREADS}', 'finish'],
        os.path.join(work, 'flow.log'), FLOW_LIMIT)


def slack(root, work, corner):
    """Worst setup and hold slack at one corner, from a fresh OpenROAD session
    on the final database with the extracted parasitics."""
    report = os.path.join(work, f'slack_{corner}.rpt')
    if os.path.exists(report):
        os.remove(report)
    env = dict(os.environ,
               FLOW_LIBERTY=os.path.join(FLOW_HOME, 'platforms/ihp-sg13g2/lib', LIBERTY[corner]),
               FLOW_RESULTS=os.path.join(work, 'results', STAGES),
               FLOW_SDC=os.path.join(root, SDC),
               OMP_NUM_THREADS=str(THREADS))
    run(['openroad', '-no_init', '-no_splash', '-threads', str(THREADS), '-exit',
         os.path.join(root, SLACK)], report, SLACK_LIMIT, env)
    text = read(report)
    return worst_slack(text, 'max'), worst_slack(text, 'min')


def main():
    root = os.getcwd()
    work = os.path.join(root, FOLDER)
    try:
        if not os.path.exists(os.path.join(root, NETLIST)):
            raise FlowError(f'{NETLIST} is missing, run make ctrl first')

        # every run starts from nothing, so no stage is taken from an old run
        shutil.rmtree(work, ignore_errors=True)
        os.makedirs(work)

        flow(root, work)
        violations = route_violations(read(os.path.join(work, 'logs', STAGES, '5_2_route.json')))
        setups, holds = [], []
        for corner in LIBERTY:
            setup, hold = slack(root, work, corner)
            setups.append(setup)
            holds.append(hold)
    except FlowError as error:
        print(f'flow: {error}', file=sys.stderr)
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f'flow: {usage.ru_utime + usage.ru_stime:.1f} CPU-seconds', file=sys.stderr)

    print(f'route_violations = {violations}')
    print(f'setup_slack_ns = {min(setups):.4f}')
    print(f'hold_slack_ns = {min(holds):.4f}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
