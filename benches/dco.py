#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import decks, supplies, supply_noise  # noqa: E402

CHANNEL_MHZ = 762.5
F_REF_MHZ = 50.0
BANDS = 32
COARSE_BITS = 5
FINE_BITS = 8
DSM_CELLS = 4
FINE_FULL = 2 ** FINE_BITS - 1
DSM_FULL = 2 ** DSM_CELLS - 1
START_CYCLES = 14
SETTLE_CYCLES = 1
BAND_CYCLES = 1
STEP_CYCLES = 4
STOP_MARGIN = 0.05
STEP_WAIT_CYCLES = 6
RELEASE_CYCLES = 6
ALTERNATIONS = 3
# 10 mV off the ring's supply moves it about 0.4 %, far above the regulator's slow drift
SUPPLY_STEP = 0.01
STEPS_PER_CYCLE = 50
STEP_RESOLUTION = 80
NODE_START = (0.55, 0.8, 0.7)
PLATE_BELOW_NODE = 0.35
INJECTION_LOAD = '20f'
NOISE_POINTS = {'10khz': 10e3, '100khz': 100e3, '1mhz': 1e6, '10mhz': 10e6, '25mhz': 25e6}
TAPC_LOAD = '20f'
TAPD_WIRE = '10f'


def fail(message):
    print('dco bench: ' + message, file=sys.stderr)
    sys.exit(1)


def kit_cell(name):
    path = Path(os.environ.get('PDK_ROOT', '/opt/pdk')) / 'sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice'
    match = re.search(r'^\.subckt %s .*?^\.ends' % re.escape(name), path.read_text(), re.M | re.S | re.I)
    if not match:
        fail('no %s in %s' % (name, path))
    return match.group(0) + '\n'


def code_bits():
    return (['c%d' % k for k in reversed(range(COARSE_BITS))]
            + ['f%d' % k for k in reversed(range(FINE_BITS))]
            + ['d%d' % k for k in reversed(range(DSM_CELLS))])


def set_code(vdd, coarse, fine, dsm):
    lines = []
    for prefix, width, value in (('c', COARSE_BITS, coarse), ('f', FINE_BITS, fine), ('d', DSM_CELLS, dsm)):
        for k in range(width):
            lines.append('alter v%s%d dc = %g' % (prefix, k, vdd * ((value >> k) & 1)))
    return lines


def deck(paths, vdd, supply, control):
    header, netlist, ring, cells = paths
    bits = code_bits()
    lines = ['dco bench: the ring on its ldo, every band at both ends of the fine code',
             '.include %s' % header,
             '.include %s' % netlist,
             '.include %s' % ring,
             '.include %s' % cells,
             '',
             'vdd vdd 0 %g' % vdd,
             'ven en_in 0 %g' % vdd,
             'xben en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2',
             'xbias vdd 0 en vbn vbp vref bias',
             'xldo vdd 0 en vref vbn vreg rdy ldo']
    lines += supply
    # the codes hold still while a period is measured, so the band and fine bits are ideal levels,
    # one a bit for all three stages: kit buffers there, a fifth of the deck's transistors, moved no
    # settled band frequency by more than 0.06 MHz at tt. the delta-sigma bits keep their buffers,
    # because ideal levels there made a cell's step about 7 % smaller at tt and -40 C.
    lines.append('')
    for bit in bits:
        if bit.startswith('d'):
            lines.append('v%s %s_in 0 0' % (bit, bit))
            lines.append('xb%s %s_in 0 0 vdd vdd %s sky130_fd_sc_hd__buf_2' % (bit, bit, bit))
        else:
            lines.append('v%s %s 0 0' % (bit, bit))
    lines += ['',
              'xring vreg_ring 0 vdd n0 n1 n2 tapc0 tapc1 tapc2 tapd0 tapd1 tapd2',
              '+ ' + ' '.join(bits) + ' ring',
              '',
              '* injection path estimates on the nodes, cntwin and clkdrv on the taps']
    for stage in range(3):
        lines.append('cinj%d n%d 0 %s' % (stage, stage, INJECTION_LOAD))
        lines.append('ctapc%d tapc%d 0 %s' % (stage, stage, TAPC_LOAD))
    lines += ['ctapd0 tapd0 0 %s' % TAPD_WIRE,
              'xclkp clkdrv_in tapd0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.7 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98',
              'xclkn clkdrv_in tapd0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88',
              '',
              '* the ring starts near mid-level, and each floating coarse plate near its steady swing,',
              '* which reaches about 0.35 V below ground, since leakage takes microseconds to get there',
              '.ic ' + ' '.join('v(n%d)=%g' % (stage, level) for stage, level in enumerate(NODE_START))]
    for stage, level in enumerate(NODE_START):
        lines.append('.ic ' + ' '.join('v(xring.xstage%d.cp%d)=%g' % (stage, k, level - PLATE_BELOW_NODE)
                                       for k in range(COARSE_BITS)))
    lines += ['.options method=trap klu',
              '.save v(n0) v(vreg) v(vreg_ring) i(vring)',
              '',
              '.control',
              'set num_threads=1',
              'set numdgt=12']
    lines += control
    lines += ['quit 0', '.endc', '.end']
    return '\n'.join(lines) + '\n'


def run_spice(rundir, name, text):
    (rundir / (name + '.sp')).write_text(text)
    log = rundir / (name + '.log')
    process = subprocess.run(['ngspice', '-b', name + '.sp'], cwd=rundir, capture_output=True, text=True)
    output = process.stdout + process.stderr
    log.write_text(output)
    if process.returncode != 0:
        fail('ngspice exited with %d, see %s' % (process.returncode, log))
    return results_of(output, log)


def results_of(output, log):
    # a failed dynamic gmin step is only a warning when a later stepping method completes
    if re.search(r'^Note: (True gmin|Source) stepping completed', output, re.M):
        output = re.sub(r'^Warning: Dynamic gmin stepping failed\s*$', '', output, flags=re.M)
    if re.search(r'failed|error|no such vector|not available|timestep too small', output, re.I):
        fail('a simulation or measure failed, see %s' % log)
    results = {}
    for name, value in re.findall(r'^(\S+) = (\S+)\s*$', output, re.M):
        try:
            results[name] = float(value)
        except ValueError:
            fail('unreadable value %s = %s, see %s' % (name, value, log))
    return results


def supply_state(paths, vdd, rundir):
    # the ring's mean current and its current at the start, so the ldo can start at its steady load
    supply = ['vfeed vreg_ring 0 1.5', 'vring vreg vreg_sense 0', 'iload vreg 0 1.5m', '.save i(vfeed)']
    control = set_code(vdd, 0, 0, 0)
    control += ['op',
                'let feed = v(vreg)',
                'alter vfeed dc = $&feed',
                'set threshold = "$&feed"',
                'tran 20p 12n 0 20p',
                'let vth = 0.5 * $threshold',
                'meas tran ta when v(n0)=$&vth rise=5',
                'meas tran tb when v(n0)=$&vth rise=9',
                'meas tran ifeed avg i(vfeed) from=$&ta to=$&tb',
                'let start = -i(vfeed)[0]',
                'let load = -ifeed',
                'let period = (tb - ta) / 4',
                'print period load start']
    results = run_spice(rundir, 'dco_supply', deck(paths, vdd, supply, control))
    for key in ('period', 'load', 'start'):
        if key not in results:
            fail('no %s from the supply run' % key)
    if results['period'] <= 0 or results['load'] <= 0:
        fail('the ring did not start')
    return results['period'], results['load'], results['load'] - results['start']


def noise_deck(header, netlist, vdd, loads, output):
    # both regulators on the one bias as in the core, each under its load's mean current.
    # klu breaks .noise, so this deck keeps the default solver.
    lines = ['dco bench: regulator noise under the ring\'s load',
             '.include %s' % header,
             '.include %s' % netlist,
             '',
             'vdd vdd 0 %g ac 1' % vdd,
             'ven en 0 %g' % vdd,
             'xbias vdd 0 en vbn vbp vref bias',
             'xldo_osc vdd 0 en vref vbn vreg_o rdy_o ldo',
             'xldo_ref vdd 0 en vref vbn vreg_r rdy_r ldo',
             'iring vreg_o 0 %.6e' % loads[0],
             'ipath vreg_r 0 %.6e' % loads[1],
             '',
             '.control',
             'set num_threads=1',
             'op',
             'print v(vreg_o) v(vreg_r)']
    # each noise analysis makes a spectrum plot and then a totals plot, which is left current
    for node in ('vreg_o', 'vreg_r'):
        lines += ['noise v(%s) vdd dec 20 1k 100meg' % node,
                  'setplot previous',
                  'wrdata %s onoise_spectrum' % output[node]]
    lines += ['quit 0', '.endc', '.end']
    return '\n'.join(lines) + '\n'


def read_spectrum(path):
    # wrdata writes frequency and density pairs, one a line
    if not path.is_file():
        fail('no noise spectrum in %s' % path)
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        fail('unreadable noise spectrum %s: %s' % (path, error))
    if table.shape[0] < 3 or table.shape[1] < 2:
        fail('noise spectrum %s holds too few points' % path)
    try:
        return supply_noise.checked_spectrum(table[:, 0], table[:, 1])
    except supply_noise.SupplyNoiseError as error:
        fail('noise spectrum %s: %s' % (path, error))


def regulator_noise(header, netlist, vdd, loads, rundir):
    output = {node: rundir / ('dco_noise_%s.txt' % node) for node in ('vreg_o', 'vreg_r')}
    for path in output.values():
        if path.exists():
            path.unlink()
    results = run_spice(rundir, 'dco_noise', noise_deck(header, netlist, vdd, loads, output))
    for node in ('v(vreg_o)', 'v(vreg_r)'):
        level = results.get(node)
        if level is None or not 0 < level < vdd:
            fail('regulator %s at %s V in the noise run' % (node, level))
    spectra = {node: read_spectrum(path) for node, path in output.items()}
    spectra['loads'] = loads
    return spectra


def fine_word(f_fine_min, f_fine_max):
    # the fine code of the channel inside one band, the band's frequency taken as linear in it
    if not f_fine_min > f_fine_max:
        fail('the chosen band has no fine span')
    return float(np.clip(FINE_FULL * (f_fine_min - CHANNEL_MHZ) / (f_fine_min - f_fine_max), 0, FINE_FULL))


def supply_jitter(spectra, rundir, includes, vdd, band, fine, supply_gain):
    """VREG_O's share of the injection jitter at the channel, on the injection strength measured
    on the loop's ring with the regulators held at their operating point under their loads."""
    white, corner = print_noise(spectra)
    try:
        state = supplies.settled_state(rundir / 'supplies', includes, vdd, *spectra['loads'])
        strength = supply_noise.injection_strength(
            rundir / 'strength', includes + supplies.initial_conditions(state, 'xcore.'), vdd, band, fine)
    except decks.DeckError as error:
        fail('injection strength: %s' % error)
    beta = strength['beta']
    print('injection_beta = %.4f' % beta)
    print('injection_zero_ps = %.2f' % strength['zero_ps'])
    print('injection_runs = %d' % strength['runs'])
    print('injection_minutes = %.2f' % strength['minutes'])
    print('injection_points = ' + ' '.join('%.0f:%+.1f' % point for point in strength['points']))
    try:
        fitted = supply_noise.supply_jitter(white, corner, supply_gain * 1e6, beta, CHANNEL_MHZ * 1e6, F_REF_MHZ * 1e6)
        measured = supply_noise.spectrum_jitter(*spectra['vreg_o'], supply_gain * 1e6, beta, CHANNEL_MHZ * 1e6,
                                                F_REF_MHZ * 1e6)
    except supply_noise.SupplyNoiseError as error:
        fail('supply jitter: %s' % error)
    print('vrego_jitter_ps = %.3f' % (fitted * 1e12))
    print('vrego_jitter_spectrum_ps = %.3f' % (measured * 1e12))


def print_noise(spectra):
    figures = {}
    try:
        for node in ('vreg_o', 'vreg_r'):
            frequencies, densities = spectra[node]
            for label, frequency in NOISE_POINTS.items():
                figures['%s_noise_%s_nv' % (node.replace('_', ''), label)] = \
                    supply_noise.density_at(frequencies, densities, frequency) * 1e9
        white, corner = supply_noise.fit(*spectra['vreg_o'])
    except supply_noise.SupplyNoiseError as error:
        fail('regulator noise: %s' % error)
    for name, value in figures.items():
        print('%s = %.2f' % (name, value))
    print('vrego_noise_nv = %.2f' % (white * 1e9))
    print('vrego_corner_khz = %.1f' % (corner * 1e-3))
    return white, corner


def segment(tag, cycles, settle, power=False, slower=1.12):
    # resume for one code and measure whole cycles after its first settle + 1 rising edges, the first
    # of which ends the cycle in which the code changed. the run stops just after the last measured
    # edge, so the next code also changes early in a cycle. slower bounds how much longer this code's
    # period may be than the last one. the period comes from trig and targ, because a when result
    # keeps only seven digits of absolute time.
    first = settle + 1
    lines = ['let tnow = time[length(time) - 1]',
             'meas tran tlast when v(n0)=$&vth rise=last',
             'let tnext = tlast + %g * period' % (slower * (first + cycles) + STOP_MARGIN),
             'delete all',
             'stop when time > $&tnext',
             'resume',
             'meas tran ta when v(n0)=$&vth rise=%d td=$&tnow' % first,
             'meas tran tb when v(n0)=$&vth rise=%d td=$&tnow' % (first + cycles),
             'meas tran span trig v(n0) val=$&vth rise=%d td=$&tnow targ v(n0) val=$&vth rise=%d td=$&tnow'
             % (first, first + cycles),
             'let period = span / %d' % cycles]
    if power:
        lines += ['let pw = v(vreg_ring) * i(vring)',
                  'meas tran pavg avg pw from=$&ta to=$&tb',
                  'let power_%s = pavg' % tag]
    lines.append('let period_%s = period' % tag)
    lines.append('let time_%s = (ta + tb) / 2' % tag)
    return lines


def start(period, resolution=STEPS_PER_CYCLE):
    # a fresh transient, with its time step set by the fastest period it will see
    return ['let period = %s' % period,
            'let tmax = period / %d' % resolution,
            'let tfirst = %d * period' % START_CYCLES,
            'delete all',
            'stop when time > $&tfirst',
            'tran $&tmax 1m 0 $&tmax',
            'let vth = 0.5 * v(vreg_ring)[0]']


def sweep(vdd, bands):
    lines = []
    for band in bands:
        # a transient's first band runs on a guessed period
        lines += set_code(vdd, band, 0, 0)
        lines += segment('lo', BAND_CYCLES, SETTLE_CYCLES, slower=1.12 if band == bands[0] else 1.04)
        lines.append('let flo[%d] = 1 / period' % band)
        lines += set_code(vdd, band, FINE_FULL, DSM_FULL)
        lines += segment('hi', BAND_CYCLES, SETTLE_CYCLES)
        lines.append('let fhi[%d] = 1 / period' % band)
    return lines


def main_control(vdd, period):
    # two transients for the bands, so the slow half does not run at the fast half's step
    half = BANDS // 2
    lines = ['let flo = vector(%d)' % BANDS, 'let fhi = vector(%d)' % BANDS]
    lines += set_code(vdd, 0, 0, 0)
    lines += start('%.6g' % period)
    lines += sweep(vdd, range(half))
    lines += set_code(vdd, half, 0, 0)
    lines += start('0.95 / fhi[%d]' % (half - 1))
    lines += sweep(vdd, range(half, BANDS))

    lines += ['let distance = abs((flo + fhi) / 2 - %g)' % (CHANNEL_MHZ * 1e6),
              'let best = 0',
              'let index = 1',
              'while index < %d' % BANDS,
              'if distance[index] < distance[best]',
              'let best = index',
              'end',
              'let index = index + 1',
              'end',
              'set band = "$&best"']
    for k in range(COARSE_BITS):
        lines += ['let level = %g * (floor($band / %d) - 2 * floor($band / %d))' % (vdd, 2 ** k, 2 ** (k + 1)),
                  'alter vc%d dc = $&level' % k]
    lines += ['alter vf%d dc = 0' % k for k in range(FINE_BITS)]
    lines += ['alter vd%d dc = 0' % k for k in range(DSM_CELLS)]
    lines += start('1 / flo[$band]', STEP_RESOLUTION)

    # reference and delta-sigma cells in turn, so a fit can take out the slow drift, then the fine bank.
    # the finer time step keeps the numerical scatter of a period well under a delta-sigma step, and
    # the cells take some nanoseconds to settle once released, against one cycle once set.
    tags = []
    for turn in range(ALTERNATIONS + 1):
        tags.append('ref%d' % turn)
        lines += ['alter vd%d dc = 0' % k for k in range(DSM_CELLS)]
        lines += segment(tags[-1], STEP_CYCLES, STEP_WAIT_CYCLES if turn == 0 else RELEASE_CYCLES, power=True,
                         slower=1.12 if turn == 0 else 1.03)
        if turn < ALTERNATIONS:
            tags.append('dsm%d' % turn)
            lines += ['alter vd%d dc = %g' % (k, vdd) for k in range(DSM_CELLS)]
            lines += segment(tags[-1], STEP_CYCLES, SETTLE_CYCLES, slower=1.03)
    lines += ['alter vf%d dc = %g' % (k, vdd) for k in range(FINE_BITS)]
    lines += segment('fine', STEP_CYCLES, SETTLE_CYCLES, slower=1.08)
    # the ring's supply gain: the ammeter's source lowers the ring's supply by SUPPLY_STEP
    lines += ['alter vring dc = %g' % SUPPLY_STEP]
    lines += segment('supply', STEP_CYCLES, SETTLE_CYCLES, slower=1.05)
    lines += ['echo "best = $band"']
    lines += ['print period_%s time_%s' % (tag, tag) for tag in tags + ['fine', 'supply']]
    lines += ['print power_ref%d' % turn for turn in range(ALTERNATIONS + 1)]
    lines += ['print flo[%d] fhi[%d]' % (band, band) for band in range(BANDS)]
    return lines


def overlaps(f_top, f_bottom):
    # overlap of each pair of adjacent bands, as a share of the lower band's fine span
    shares = []
    for band in range(len(f_top) - 1):
        span = f_top[band + 1] - f_bottom[band + 1]
        if span <= 0:
            fail('band %d has no fine span' % (band + 1))
        shares.append((f_top[band + 1] - f_bottom[band]) / span * 100)
    return np.array(shares)


def drift_free_step(times, values, stepped):
    # least squares of a quadratic drift plus one step on the stepped samples
    times = np.asarray(times) - np.mean(times)
    scale = np.ptp(times) or 1.0
    basis = np.column_stack([np.ones_like(times), times / scale, (times / scale) ** 2, np.asarray(stepped, float)])
    if len(times) <= basis.shape[1]:
        fail('too few samples for the drift fit')
    solution = np.linalg.lstsq(basis, np.asarray(values), rcond=None)[0]
    return solution[3]


def figure(results, key):
    value = results.get(key)
    if value is None or not np.isfinite(value) or value <= 0:
        fail('missing or bad measure %s' % key)
    return value


def main():
    started = time.time()
    try:
        header = Path(os.environ['SIGNOFF_HEADER']).resolve()
        netlist = Path(os.environ['SIGNOFF_NETLIST']).resolve()
        rundir = Path(os.environ['SIGNOFF_DIR']).resolve()
        vdd = float(os.environ['SIGNOFF_VDD'])
    except (KeyError, ValueError) as error:
        fail('environment: %s' % error)
    ring = (Path.cwd() / 'spice' / 'ring.spice').resolve()
    for path in (header, netlist, ring):
        if not path.is_file():
            fail('missing %s' % path)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / '.spiceinit').write_text('set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n')
    cells = rundir / 'kit_cells.spice'
    cells.write_text(kit_cell('sky130_fd_sc_hd__buf_2'))
    paths = (header, netlist, ring, cells)

    period, ring_load, start_load = supply_state(paths, vdd, rundir)
    supply = ['vring vreg vreg_ring 0',
              '* the ldo starts at the ring\'s mean load, and this current steps out as the ring starts',
              'istart vreg 0 pwl(0 %.6g 0.2n %.6g 1.2n 0)' % (start_load, start_load)]
    results = run_spice(rundir, 'dco_sweep', deck(paths, vdd, supply, main_control(vdd, period)))

    f_top = np.array([figure(results, 'flo[%d]' % band) for band in range(BANDS)]) * 1e-6
    f_bottom = np.array([figure(results, 'fhi[%d]' % band) for band in range(BANDS)]) * 1e-6
    turns = ['ref%d' % turn for turn in range(ALTERNATIONS + 1)] + ['dsm%d' % turn for turn in range(ALTERNATIONS)]
    dsm_step = drift_free_step([figure(results, 'time_' + tag) for tag in turns],
                               [1e-6 / figure(results, 'period_' + tag) for tag in turns],
                               [tag.startswith('dsm') for tag in turns])
    f_last = 1e-6 / figure(results, 'period_ref%d' % ALTERNATIONS)
    fine_lsb_khz = (f_last - 1e-6 / figure(results, 'period_fine')) / FINE_FULL * 1e3
    supply_gain = (1e-6 / figure(results, 'period_fine') - 1e-6 / figure(results, 'period_supply')) / SUPPLY_STEP
    dsm_cell_khz = -dsm_step / DSM_CELLS * 1e3
    f_ref = 1e-6 / figure(results, 'period_ref0')
    power_mw = np.mean([figure(results, 'power_ref%d' % turn) for turn in range(ALTERNATIONS + 1)]) * 1e3
    best = int(round(results.get('best', -1)))
    if not 0 <= best < BANDS:
        fail('no band chosen for the fine steps')

    with open(rundir / 'dco_bands.csv', 'w') as table:
        table.write('code,f_fine_min_mhz,f_fine_max_mhz\n')
        for band in range(BANDS):
            table.write('%d,%.4f,%.4f\n' % (band, f_top[band], f_bottom[band]))

    overlap = overlaps(f_top, f_bottom).min()
    print('fmin_mhz = %.3f' % f_bottom.min())
    print('fmax_mhz = %.3f' % f_top.max())
    print('band_overlap_pct = %.2f' % overlap)
    print('fine_lsb_khz = %.2f' % fine_lsb_khz)
    print('dsm_cell_khz = %.2f' % dsm_cell_khz)
    print('ring_power_mw = %.3f' % power_mw)
    print('ring_supply_gain_mhz_per_v = %.1f' % supply_gain)
    print('ring_current_ma = %.4f' % (ring_load * 1e3))

    # the regulators' noise is a typical-corner figure of the jitter budget. Their loads come from
    # the ring and the reference path running at the channel's band, as in the loop bench, the
    # path's over the period after a single reference edge.
    if os.environ.get('SIGNOFF_CORNER') == 'tt':
        fine = fine_word(f_top[best], f_bottom[best])
        includes = ['.include %s' % header, '.include %s' % netlist]
        (rundir / 'supplies').mkdir(exist_ok=True)
        try:
            loads = supplies.regulator_loads(rundir / 'supplies', includes, vdd, best, fine, edges=1)
        except decks.DeckError as error:
            fail('regulator loads: %s' % error)
        print('noise_ring_load_ma = %.4f' % (loads[0] * 1e3))
        print('noise_path_load_ma = %.4f' % (loads[1] * 1e3))
        spectra = regulator_noise(header, netlist, vdd, loads, rundir)
        supply_jitter(spectra, rundir, includes, vdd, best, fine, supply_gain)
    (rundir / 'dco_summary.txt').write_text(
        'band %d at fine code 0: %.3f MHz\nwall time %.0f s\n' % (best, f_ref, time.time() - started))


if __name__ == '__main__':
    main()
