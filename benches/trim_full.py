# =============================================================================
# trim_full.py  Edge sweep against every code, read by read
# =============================================================================

import resource
import sys
import time

from rom import cone, gen, procedure, slices, trim
from benches import reads, spice, wave
from benches import trim as bench


# =============================================================================
# Main
# =============================================================================
# One transient from an operating point at vdd_min runs the production edge
# sweep and then the full sweep over every code on the same die, each read at
# the macro's pins through its own control.

def main():
    setting = spice.Setting()
    setting.follow_cap_corner()
    started = time.monotonic()
    cells = gen.cell_map(gen.read_code(bench.CODE))
    bench.check_rows(cells)
    session = bench.Session(setting.folder, bench.write_deck(setting, bench.write_macro(setting, cells)))
    try:
        trim_bench = bench.TrimBench(setting, session, cells)
        tester = bench.MacroTester(trim_bench, setting.vdd_min)
        edges = procedure.run(tester, setting.vdd_min, setting.vdd_max, sweep='edges')
        edge_reads, edge_cpu = tester.count, bench.process_cpu(session.process)
        full = procedure.run(tester, setting.vdd_min, setting.vdd_max, sweep='full')
    finally:
        session.close()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = usage.ru_utime + usage.ru_stime
    print(f'edge sweep: windows {edges.describe()} (code 0 first), code {edges.code}, {edge_reads} reads')
    print(f'full sweep: windows {full.describe()}, code {full.code}, {tester.count - edge_reads} reads, '
          f'VREF within {tester.worst_vref * 1e3:.2f} mV of its tap after each wait')
    print(f'ngspice CPU {total:.1f} s ({edge_cpu:.1f} s edge sweep), wall {time.monotonic() - started:.1f} s')
    spice.figure('code', full.code)
    spice.figure('code_edges', edges.code)
    spice.figure('code_error', abs(full.code - edges.code))
    spice.figure('nominal_code_error', abs(full.code - reads.NOMINAL_CODE))


if __name__ == '__main__':
    try:
        main()
    except (bench.TrimBenchError, spice.BenchError, gen.CodeError, wave.WaveError, trim.TrimError,
            cone.ConeError, slices.SliceError, ValueError, OSError) as error:
        print(f'trim_full: {error}', file=sys.stderr)
        sys.exit(1)
