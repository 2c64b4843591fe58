# =============================================================================
# read_record.py  Every word read on transistors, outside CI
# =============================================================================

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
import threading

from benches import read_chunk, whole

OUT = 'build/records/reads'
CONFIG = 'signoff/rom.toml'
BENCH = 'read_chunk'
JOBS = 3
TABLE = 'read_record.csv'
SUMMARY = 'read_record.txt'

# signoff/rom.toml has no read_chunk bench, so the record signs off on a copy
# of it with this entry added. Its include stays relative to the project root,
# which is where the record runs.
BENCH_ENTRY = '''
[[bench]]
name    = "read_chunk"
command = "python3 -m benches.read_chunk"
cell    = ["rom_ctrl", "rom_sedrv", "rom_vref", "rom_wldrv", "rom_cell0", "rom_cell1",
           "rom_pchclamp", "rom_colmux4", "rom_sense"]
minutes = 30
'''


class RecordError(RuntimeError):
    pass


def configuration(path, out):
    """The configuration to run: path, or else a copy of signoff/rom.toml with
    the chunk bench added unless it already has one."""
    if path:
        return path
    with open(CONFIG) as handle:
        text = handle.read()
    if re.search(rf'^name\s*=\s*"{BENCH}"', text, re.MULTILINE):
        return CONFIG
    copy = os.path.join(out, 'rom_record.toml')
    with open(copy, 'w') as handle:
        handle.write(text + BENCH_ENTRY)
    return copy


# -----------------------------------------------------------------------------
# Chunks
# -----------------------------------------------------------------------------

class Chunk:
    def __init__(self, number, out):
        self.number = number
        self.folder = os.path.join(out, f'chunk{number}')
        self.cpu_seconds = 0.0
        self.error = None
        self.rows = []

    def run(self, config, corner):
        shutil.rmtree(self.folder, ignore_errors=True)
        os.makedirs(self.folder)
        log_path = os.path.join(self.folder, 'signoff.log')
        environ = dict(os.environ, **{read_chunk.CHUNK_VARIABLE: str(self.number)})
        with open(log_path, 'w') as log:
            process = subprocess.Popen(['signoff', 'sim', config, BENCH, '--corner', corner,
                                        '-j', '1', '--out', os.path.join(self.folder, 'sim')],
                                       stdout=log, stderr=subprocess.STDOUT, env=environ)
            # wait4 gives the CPU of signoff and of the ngspice run it waited for
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_seconds = usage.ru_utime + usage.ru_stime
        if process.returncode != 0:
            self.error = f'signoff sim failed, see {log_path}'
            return
        found = [os.path.join(root, read_chunk.TABLE)
                 for root, _, files in os.walk(self.folder) if read_chunk.TABLE in files]
        if len(found) != 1:
            self.error = f'{len(found)} tables named {read_chunk.TABLE}, see {log_path}'
            return
        with open(found[0], newline='') as handle:
            self.rows = list(csv.DictReader(handle))
        expected = len(read_chunk.plan(self.number))
        if len(self.rows) != expected:
            self.error = f'{len(self.rows)} reads in the table, {expected} planned'

    def failed_rows(self):
        """The planned reads of a chunk that gave no table, with no result."""
        rows = []
        for position, (role, read) in enumerate(read_chunk.plan(self.number)):
            rows.append({'chunk': self.number, 'position': position, 'role': role,
                         'test': read.test, 'address': f'{read.address:02x}', 'row': read.row(),
                         'select': read.select(), 'expected': '', 'read': '',
                         'errors': '', 'hold_errors': '', 'clock_to_data_ns': ''})
        return rows


def run_all(chunks, config, corner, jobs):
    pending = list(chunks)
    lock = threading.Lock()

    def worker():
        while True:
            with lock:
                if not pending:
                    return
                chunk = pending.pop(0)
            try:
                chunk.run(config, corner)
            except OSError as error:
                chunk.error = str(error)

    threads = [threading.Thread(target=worker) for _ in range(min(jobs, len(chunks)))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()


# -----------------------------------------------------------------------------
# Table and summary
# -----------------------------------------------------------------------------

def write_record(out, chunks, corner, command):
    columns = read_chunk.COLUMNS + ('status',)
    rows = []
    for chunk in chunks:
        status = 'not simulated: ' + chunk.error if chunk.error else 'judged'
        for row in (chunk.failed_rows() if chunk.error else chunk.rows):
            rows.append(dict(row, status=status))
    with open(os.path.join(out, TABLE), 'w', newline='') as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)

    judged = [row for row in rows if row['status'] == 'judged']
    planned = [row for row in judged if row['role'] != 'setting']
    errors = sum(int(row['errors']) + int(row['hold_errors'] or 0) for row in judged)
    failing = [row for row in judged if int(row['errors']) or int(row['hold_errors'] or 0)]
    delays = [(float(row['clock_to_data_ns']), row) for row in judged if row['clock_to_data_ns']]
    cpu = sum(chunk.cpu_seconds for chunk in chunks)

    lines = [f'corner {corner}, code {os.path.basename(whole.CODE)}',
             f'chunks run: {" ".join(str(chunk.number) for chunk in chunks)}',
             f'reads judged: {len(judged)} ({len(planned)} planned, '
             f'{len(judged) - len(planned)} setting)',
             f'array addresses judged: {len({row["address"] for row in planned if row["test"] == "0"})}'
             f' of 256, test-row reads judged: {sum(row["test"] == "1" for row in planned)} of 8',
             f'bit errors: {errors} in {len(failing)} reads']
    if delays:
        low, high = min(delays, key=lambda d: d[0]), max(delays, key=lambda d: d[0])
        lines.append(f'clock to data: {low[0]:.3f} ns (A={low[1]["address"]} TEST={low[1]["test"]})'
                     f' to {high[0]:.3f} ns (A={high[1]["address"]} TEST={high[1]["test"]})')
    for chunk in chunks:
        state = f'failed, {chunk.error}' if chunk.error else 'judged'
        lines.append(f'chunk {chunk.number}: {chunk.cpu_seconds / 60:.1f} CPU-minutes, {state}')
    lines.append(f'CPU: {cpu / 60:.1f} minutes')
    for row in failing:
        lines.append(f'failing read: chunk {row["chunk"]} position {row["position"]} '
                     f'A={row["address"]} TEST={row["test"]} expected {row["expected"]} '
                     f'read {row["read"]} errors {row["errors"]} hold errors {row["hold_errors"]}')
    lines.append(f'command: {command}')
    with open(os.path.join(out, SUMMARY), 'w') as handle:
        handle.write('\n'.join(lines) + '\n')
    print('\n'.join(lines))
    return errors, any(chunk.error for chunk in chunks)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog='read_record',
                                     description='Every word of the CRC-16 code on transistors')
    parser.add_argument('--chunks', default=','.join(str(n) for n in range(read_chunk.CHUNKS)))
    parser.add_argument('--jobs', type=int, default=JOBS, help='chunks run at a time')
    parser.add_argument('--corner', default='tt')
    parser.add_argument('--config', help='configuration with the read_chunk bench')
    parser.add_argument('--out', default=OUT)
    args = parser.parse_args(argv)
    try:
        numbers = [int(text) for text in args.chunks.split(',')]
        for number in numbers:
            read_chunk.plan(number)
    except (ValueError, read_chunk.spice.BenchError) as error:
        print(f'read_record: --chunks: {error}', file=sys.stderr)
        return 2

    os.makedirs(args.out, exist_ok=True)
    config = configuration(args.config, args.out)
    chunks = [Chunk(number, args.out) for number in numbers]
    run_all(chunks, config, args.corner, args.jobs)
    command = ' '.join(['python3 -m benches.read_record'] + (argv if argv is not None else sys.argv[1:]))
    errors, failed = write_record(args.out, chunks, args.corner, command)
    return 1 if errors or failed else 0


if __name__ == '__main__':
    sys.exit(main())
