# =============================================================================
# tools.py  Logged tool runs with a time-out
# =============================================================================

import os
import signal
import subprocess


def run_logged(command, log_path, limit, error, env=None):
    """Run a tool with its output in log_path and return the output. A start
    failure, a non-zero exit or a time-out raises error; a time-out kills the
    tool's whole process group."""
    try:
        with open(log_path, 'w') as log:
            process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT,
                                       env=env, start_new_session=True)
            try:
                code = process.wait(timeout=limit)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
                raise error(f'{command[0]} timed out after {limit} s, see {log_path}')
    except OSError as failure:
        raise error(f'{command[0]}: {failure}') from None
    if code != 0:
        raise error(f'{command[0]} exited with {code}, see {log_path}')
    with open(log_path) as log:
        return log.read()
