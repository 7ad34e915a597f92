import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
for _folder in (ROOT, ROOT / "benches"):
    if str(_folder) not in sys.path:
        sys.path.insert(0, str(_folder))

import measure  # noqa: E402
import runner  # noqa: E402
from model import characterise  # noqa: E402
from model.params import T_REF, TRIM_MID  # noqa: E402

BAND_LOW = 100e3
BAND_HIGH = 125e6
N_DIVIDE = 16

# RING KICKS
RING_NODES = ("ring_in", "tap", "stage2", "stage3", "ring")
# The sensitivity of a node lives around its two crossings, so a node is kicked on either side of
# each of them.
KICK_OFFSETS = (-0.03, 0.03)
# 0.2 fC moves an edge by up to about 1.3 ps. The shift per charge of 0.2 and 0.4 fC kicks agrees
# within 3 % of the peak at tt, and the 2 ps step leaves a few fs of edge-time noise.
KICK_CHARGE = 0.2e-15
KICK_WIDTH = 6e-12
KICK_SPACING = 2                       # periods between kicks, the first edge after a kick is dropped
KICK_START = 1.5e-9                    # the ring has settled from its .ic by then
STEP = characterise.RING_STEP

# BUFFER CHAINS
REF_CHAIN = ("xrefbuf.ref_a", "xrefbuf.ref_b", "xrefbuf.inj_c", "ref_inj", "ref_out")
OUT_CHAIN = ("xoutbuf.o1", "xoutbuf.o2", "xoutbuf.o3", "clk_fabric")
HELD = RING_NODES + ("ref_in",) + REF_CHAIN + OUT_CHAIN
REF_EDGE = 0.6e-9
REF_RAMP = 20e-12

# NOISE
NOISE_POINTS = (1e5, 1e6, 1e7, 1e8, 1e9)
# The PFD's reset pulse, with up and dn both on in lock. The pfd bench measures 17.8 to 34.4 ps
# across corners, and the pin offset adds up to 7 ps.
OVERLAP_S = 40e-12


# .noise needs an input source with an AC value, and none of the circuit's own has one.
NOISE_INPUT = ["vnoisein noisein 0 dc 0 ac 1", "rnoisein noisein 0 1k"]


class JitterError(Exception):
    pass


@dataclass
class Spectrum:
    """One-sided current noise S(f) = white + flicker / f, in A^2/Hz."""
    white: float
    flicker: float


@dataclass
class Inputs:
    period: float                      # ring period, s
    n: int                             # ring cycles per reference period
    ring_white: float                  # one-sided PSD of the ring's phase slope, white part, 1/Hz
    ring_flicker: float                # the same, flicker part times f, dimensionless
    reference_white: float             # timing variance of an injected edge, s^2
    reference_flicker: float           # flicker part of its sequence PSD times f, s^2
    output_white: float
    output_flicker: float
    pump_charge_white: float           # charge variance into vctrl per reference period, C^2
    pump_charge_flicker: float         # flicker part of its sequence PSD times f, C^2
    c_loop: float
    gain: float                        # ring period against vctrl, s/V, magnitude
    beta: float                        # share of a vctrl error the loop removes per injection
    runs: list = field(default_factory=list)


# SPECTRA OF THE EDGE ERRORS
# Every PSD below is two-sided, in s^2/Hz, of a sequence of edge errors, one sample per ring cycle.

def fold(frequency, rate):
    return (np.asarray(frequency, dtype=float) + rate / 2) % rate - rate / 2


def sequence_psd(frequency, white_variance, flicker, interval):
    """Sequence of white variance plus a flicker part flicker/|f|, sampled every interval."""
    folded = np.abs(fold(frequency, 1 / interval))
    return white_variance * interval + flicker / (2 * np.maximum(folded, 1e-3))


def cleared_psd(frequency, period, n, white_variance, flicker):
    """Ring jitter cleared at every injection.

    The edge at position p = 1..n of a reference period carries the sum of the last p periods'
    jitter. The process is periodic in n, so its time-averaged PSD is the sum over the n harmonic
    transfers H_r, each shifted by r/n of the ring rate."""
    frequency = np.asarray(frequency, dtype=float)
    rate = 1 / period
    positions = np.arange(1, n + 1)
    total = np.zeros_like(frequency)
    for r in range(n):
        shifted = frequency - r * rate / n
        omega = 2 * np.pi * shifted * period
        # G_p(f) = sum of exp(-j w d) over lags d = 0..p-1
        transfer = np.zeros_like(shifted, dtype=complex)
        for p in positions:
            lags = np.exp(-1j * np.outer(omega, np.arange(p)))
            transfer += np.exp(-2j * np.pi * r * (p - 1) / n) * lags.sum(axis=1)
        transfer /= n
        total += np.abs(transfer) ** 2 * sequence_psd(shifted, white_variance, flicker, period)
    return total


def held_psd(frequency, period, weights, block_psd):
    """Block sample v(m) placed on the n edges of its reference period with weights c_p.

    block_psd is the PSD of v(m) at one sample per reference period."""
    frequency = np.asarray(frequency, dtype=float)
    weights = np.asarray(weights, dtype=float)
    n = len(weights)
    shape = np.exp(-2j * np.pi * np.outer(frequency * period, np.arange(n))) @ weights
    return np.abs(shape) ** 2 * block_psd / n ** 2


def loop_psd(frequency, interval, beta):
    """Power transfer of the first-order loop v(m+1) = (1 - beta) v(m) + u(m)."""
    return 1 / np.abs(1 - (1 - beta) * np.exp(-2j * np.pi * np.asarray(frequency) * interval)) ** 2


def source_psds(inputs, frequency):
    """One-sided phase noise of the clock edges in s^2/Hz, by source."""
    period, n = inputs.period, inputs.n
    reference = n * period

    # RING
    white_variance = inputs.ring_white * period / 2
    ring = cleared_psd(frequency, period, n, white_variance, inputs.ring_flicker * period ** 2 / 2)

    # REFERENCE PATH
    block = sequence_psd(frequency, inputs.reference_white, inputs.reference_flicker, reference)
    ref = held_psd(frequency, period, np.ones(n), block)

    # PUMP THROUGH THE LOOP
    charge = sequence_psd(frequency, inputs.pump_charge_white, inputs.pump_charge_flicker, reference)
    vctrl = charge / inputs.c_loop ** 2 * loop_psd(frequency, reference, inputs.beta)
    pump = held_psd(frequency, period, inputs.gain * np.arange(1, n + 1), vctrl)

    # OUTPUT BUFFER
    output = sequence_psd(frequency, inputs.output_white, inputs.output_flicker, period)
    return {"ring": 2 * ring, "reference": 2 * ref, "pump": 2 * pump, "output": 2 * output}


def band_grid(low=BAND_LOW, high=BAND_HIGH, points=600):
    return np.geomspace(low, high, points)


def rms(frequency, one_sided):
    return float(np.sqrt(np.trapezoid(one_sided, frequency)))


def combine(figures):
    """Uncorrelated sources add in power."""
    return float(np.sqrt(sum(value ** 2 for value in figures.values())))


def estimate(inputs, frequency=None):
    """rms jitter over the band by source and in all, in s, with the spectra."""
    frequency = band_grid() if frequency is None else frequency
    spectra = source_psds(inputs, frequency)
    figures = {name: rms(frequency, psd) for name, psd in spectra.items()}
    return combine(figures), figures, frequency, spectra


def edge_variance(period_variance, n):
    """Variance of the edges after an injection, 1..n cycles of white ring jitter."""
    return period_variance * np.arange(1, n + 1)


# NOISE OUTPUT

def fit_spectrum(frequency, psd, what):
    """white + flicker / f through the .noise points, by least squares on the relative error."""
    frequency, psd = np.asarray(frequency, dtype=float), np.asarray(psd, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(psd):
        raise JitterError(f"{what}: {len(psd)} noise points for {len(frequency)} frequencies")
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise JitterError(f"{what}: noise density missing, zero or negative")
    rows = np.column_stack([1 / psd, 1 / (frequency * psd)])
    white, flicker = np.linalg.lstsq(rows, np.ones_like(psd), rcond=None)[0]
    if white < 0:
        white, flicker = 0.0, float(np.mean(psd * frequency))
    elif flicker < 0:
        white, flicker = float(np.mean(psd)), 0.0
    return Spectrum(float(white), float(flicker))


def read_noise(text, points, frequencies=NOISE_POINTS, currents=True):
    """Noise density and holding current of every freeze point, from the values the deck prints."""
    values = runner.printed(text)
    found = {}
    for point in points:
        names = [f"s_{point}_{k}" for k in range(len(frequencies))] + [f"i_{point}" if currents else None]
        missing = [name for name in names if name and name not in values]
        if missing:
            raise JitterError(f"noise run gave no {', '.join(missing)}")
        # onoise_spectrum is a density through 1 ohm, A/sqrt(Hz)
        psd = [values[name] ** 2 for name in names[:-1]]
        found[point] = (fit_spectrum(frequencies, psd, f"point {point}"), values[names[-1]] if currents else None)
    return found


# DECKS

PROBED = ("stage2", "stage3")          # inner delay line nodes brought out for kicks and holding


def probe_dline(netlist_text):
    """Copy of the dline subcircuit as dline_probe, with its inner stage nodes as extra ports."""
    found = re.search(r"^\.subckt\s+dline\s+(.*?)$(.*?)^\.ends\s+dline\b", netlist_text, re.M | re.S | re.I)
    if not found:
        raise JitterError("no dline subcircuit in the netlist")
    words = found.group(1).split()
    ports = [word for word in words if "=" not in word]
    settings = [word for word in words if "=" in word]
    body = found.group(2)
    for node in PROBED:
        if not re.search(rf"(?<!\S){node}(?!\S)", body):
            raise JitterError(f"the dline subcircuit has no node {node}")
    return "\n".join([".subckt dline_probe " + " ".join(ports + list(PROBED) + settings), body.strip(),
                      ".ends dline_probe"])


def probed_ring(corner, coarse, vctrl):
    """The ring as characterise builds it, with the delay line swapped for its probed copy."""
    lines = characterise.ring_circuit(corner, [(coarse, vctrl, TRIM_MID)], [0.0], STEP)
    swapped = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == "xdline" and words[-1].lower() == "dline":
            line = " ".join(words[:-1] + list(PROBED) + ["dline_probe"])
        swapped.append(line)
    if swapped == lines:
        raise JitterError("the ring circuit has no xdline instance")
    return ["", probe_dline(Path(corner.netlist).read_text()), *swapped]


def reference_edge(vdd):
    return characterise.edges_pwl([(REF_EDGE, True), (REF_EDGE + 2e-9, False)], vdd, REF_RAMP)


def pilot_deck(corner, coarse, vctrl):
    lines = characterise.header(corner, "ring pilot for the kicks") + probed_ring(corner, coarse, vctrl)
    lines += ["", *buffers(corner.vdd, "ring")]
    saves = " ".join(f"v({node})" for node in HELD)
    lines += [".options method=trap", f".save {saves}", f".tran {STEP:g} {KICK_START:g} 0 {STEP:g} uic", ".end"]
    return "\n".join(lines) + "\n"


def crossing_phases(waves, level, period, edge):
    """Phase of every node's rising and falling crossing in the cycle after a ring rising edge."""
    found = {}
    for node in RING_NODES:
        found[node] = []
        for kind in ("rise", "fall"):
            edges = measure.crossings(waves["time"], waves[f"v({node})"], level, kind)
            edges = edges[edges > edge - period / 2]
            if not len(edges):
                raise JitterError(f"no {kind} edge on {node} in the pilot")
            found[node].append(float((edges[0] - edge) / period % 1))
    return found


def kick_plan(edge, period, crossings):
    """Node and time of every kick, either side of both crossings of every node, in order of phase.

    The kick run repeats the pilot exactly up to its first kick, so the pilot's last ring edge and
    period place every kick at its phase. In phase order each kick comes over two periods after the
    last, which leaves one settled edge between them."""
    kicks = sorted(((crossing + offset) % 1, node) for node in RING_NODES for crossing in crossings[node]
                   for offset in KICK_OFFSETS)
    return [(node, edge + ((index + 1) * KICK_SPACING + phase) * period)
            for index, (phase, node) in enumerate(kicks)]


def kick_deck(corner, coarse, vctrl, period, plan):
    lines = characterise.header(corner, "ring impulse sensitivity") + probed_ring(corner, coarse, vctrl)
    lines += ["", "* KICKS"]
    for index, node in enumerate(RING_NODES):
        points = ["0 0"]
        for target, when in plan:
            if target == node:
                start = round(when * 1e15)
                half = round(KICK_WIDTH / 2 * 1e15)
                points.append(f"{start}f 0 {start + half}f {2 * KICK_CHARGE / KICK_WIDTH:.6g} {start + 2 * half}f 0")
        lines.append(f"ikick{index} 0 {node} pwl({' '.join(points)})")
    stop = plan[-1][1] + KICK_SPACING * period
    lines += [".options method=trap", ".save v(ring)", f".tran {STEP:g} {stop:.6g} 0 {STEP:g} uic", ".end"]
    return "\n".join(lines) + "\n"


def buffers(vdd, ring):
    """Reference buffer with a second mux (sel high) loaded as in the loop, on one reference edge.

    The output buffer is already on the ring node as one of its loads, and is placed here only
    when ring is a node of its own."""
    lines = [characterise.kit_cell(characterise.DRIVER_SMALL), "* REFERENCE PATH",
             *runner.driven("ref_in", reference_edge(vdd), characterise.DRIVER_SMALL),
             "cref ref_in 0 20f", "xrefbuf vdd 0 ref_in ref_inj ref_pfd ref_clk refbuf",
             "xmuxref vdd 0 0 ref_inj vdd ref_out mux",
             "NMrefloadp ref_load ref_out vdd vdd pmos_rvt l=40n nfin=16",
             "NMrefloadn ref_load ref_out 0 0 nmos_rvt l=40n nfin=16",
             "cw_ref_load ref_load 0 {0.15f*cscale}"]
    if ring != "ring":
        lines += ["* OUTPUT BUFFER", f"xoutbuf vdd 0 {ring} clk_fabric outbuf", "cspine clk_fabric 0 50f"]
    return lines


def noise_control(points, read):
    """Control block: per point, the holding levels, an optional op for the holding current, and one .noise.

    read(point) gives the output node and whether the holding current is wanted."""
    lines = [".control"]
    for point, levels in enumerate(points):
        output, current = read(point)
        lines += [f"alter {source} dc={level:.6g}" for source, level in levels.items()]
        if current:
            lines += ["op", f"let i_{point} = {current}", f"print i_{point}"]
        lines.append(f"noise v({output}) vnoisein dec 1 {NOISE_POINTS[0]:g} {NOISE_POINTS[-1]:g}")
        lines.append("setplot previous")
        for k in range(len(NOISE_POINTS)):
            lines += [f"let s_{point}_{k} = onoise_spectrum[{k}]", f"print s_{point}_{k}"]
    return lines + ["echo noise_done", ".endc", ".end"]


def ring_noise_deck(corner, coarse, vctrl, freezes, weights):
    """Every ring node held at one instant of the cycle, with their noise currents summed by the sensitivity.

    The output is the sum of weight times holding current through 1 ohm, so its density is that of
    the phase slope at that instant, correlations between nodes included."""
    count = len(RING_NODES)
    lines = characterise.header(corner, "ring noise at frozen points")
    lines += [line for line in probed_ring(corner, coarse, vctrl) if not line.startswith(".ic")]
    lines += ["", "* HOLDING SOURCES"]
    lines += [f"vhold{index} {node} 0 dc 0" for index, node in enumerate(RING_NODES)]
    # The weights are sources rather than parameters, because alter can change a source between runs.
    lines += [f"vweight{index} weight{index} 0 dc 0" for index in range(count)]
    lines += ["bsense sense 0 v=" + " + ".join(f"v(weight{index})*i(vhold{index})" for index in range(count))]
    # Without a shunt on every node the held ring does not converge at some instants at ff. The 1 Gohm
    # shunts add 4 fA/sqrt(Hz), three decades under the stage noise. Going straight to gmin stepping
    # in coarse steps (noopiter, gminfactor) gives the same densities in a tenth of the time.
    lines += NOISE_INPUT + [".options sparse itl1=500 itl2=500 rshunt=1e9 noopiter gminfactor=100"]
    points = []
    for levels, weight in zip(freezes, weights):
        point = {f"vhold{index}": levels[node] for index, node in enumerate(RING_NODES)}
        point.update({f"vweight{index}": value for index, value in enumerate(weight)})
        points.append(point)
    return "\n".join(lines + noise_control(points, lambda point: ("sense", None))) + "\n"


def buffer_noise_deck(corner, freezes):
    """Reference path and output buffer with every chain node held, each freeze point's node read in turn.

    The holding source's current through a 1 ohm transimpedance gives the node's short-circuit
    noise current, and its DC value the stage current at that instant."""
    held = ("ring", "ref_in") + REF_CHAIN + OUT_CHAIN
    lines = characterise.header(corner, "buffer noise at frozen points")
    lines += ["", f"vsupply vdd 0 {corner.vdd}", *buffers(corner.vdd, "ring_held")]
    lines += ["", "* HOLDING SOURCES"]
    for index, node in enumerate(held):
        name = "ring_held" if node == "ring" else node
        lines += [f"vhold{index} {name} 0 dc 0", f"hsense{index} sense{index} 0 vhold{index} 1"]
    lines += NOISE_INPUT + [".options sparse itl1=500 itl2=500 rshunt=1e9 noopiter"]
    points = [{f"vhold{index}": levels[node] for index, node in enumerate(held)} for _, levels in freezes]

    def read(point):
        index = held.index(freezes[point][0])
        return f"sense{index}", f"i(vhold{index})"
    return "\n".join(lines + noise_control(points, read)) + "\n"


def pump_noise_deck(corner, vctrl):
    """Pump, bias and loop capacitor with vctrl held, off and with up and dn both on."""
    vdd = corner.vdd
    netlist = characterise.pump_deck(corner, vctrl, None).split(".options")[0]
    lines = [netlist, "hsense psense 0 vhold 1", *NOISE_INPUT, ".options itl1=500 itl2=500 sparse"]
    code = characterise.ICP_DEFAULT
    points = []
    for on in (False, True):
        points.append({"vicp1": vdd if code >> 1 & 1 else 0, "vicp0": vdd if code & 1 else 0,
                       "vupsrc": vdd if on else 0, "vupbsrc": 0 if on else vdd,
                       "vdnsrc": vdd if on else 0, "vdnbsrc": 0 if on else vdd})
    return "\n".join(lines + noise_control(points, lambda point: ("psense", None))) + "\n"


# MEASUREMENTS

def kick_shifts(edges, plan, period):
    """Edge shift of every kick, from one fit of all ring edges with a step at every kick."""
    times = np.array([when for _, when in plan])
    edges = edges[edges > KICK_START - 2 * period]
    after = edges[:, None] > times[None, :]
    # The first edge after a kick is still settling.
    first = np.array([np.argmax(edges > when) for when in times])
    keep = np.ones(len(edges), dtype=bool)
    keep[first] = False
    count = np.arange(len(edges))
    rows = np.column_stack([np.ones(len(edges)), count, after.astype(float)])[keep]
    solution, *_ = np.linalg.lstsq(rows, edges[keep], rcond=None)
    residual = edges[keep] - rows @ solution
    if np.max(np.abs(residual)) > 0.05 * np.max(np.abs(solution[2:])) + 20e-15:
        raise JitterError(f"kick shifts do not settle: edges miss the fit by up to "
                          f"{np.max(np.abs(residual)) * 1e15:.0f} fs")
    phases = []
    for when in times:
        before = edges[edges < when]
        phases.append((when - before[-1]) / solution[1] % 1)
    return solution[1], np.array(phases), solution[2:]


def periodic(phases, values, at):
    """Linear interpolation over one cycle, wrapping at the ends."""
    order = np.argsort(phases)
    x, y = np.asarray(phases)[order], np.asarray(values)[order]
    return np.interp(np.asarray(at) % 1, np.concatenate([x - 1, x, x + 1]), np.concatenate([y, y, y]))


def cycle_mean(phases, values):
    """Mean over one cycle of a periodic function known at sorted phases, by the trapezoid rule."""
    x = np.concatenate([phases, [phases[0] + 1]])
    y = np.concatenate([values, [values[0]]])
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(x)))


def instant_levels(waves, when, nodes):
    return {node: float(np.interp(when, waves["time"], waves[f"v({node})"])) for node in nodes}


def chain_crossings(waves, chain, after, level):
    """First crossing of every chain node after a time, with its transition time (20 to 80 % over 0.6)."""
    time_axis = waves["time"]
    found = []
    for node in chain:
        trace = waves[f"v({node})"]
        best = None
        for kind in ("rise", "fall"):
            edges = measure.crossings(time_axis, trace, level, kind)
            edges = edges[edges > after]
            if len(edges) and (best is None or edges[0] < best[0]):
                best = (float(edges[0]), kind)
        if best is None:
            raise JitterError(f"no edge on {node} after {after * 1e9:.3f} ns")
        when, kind = best
        low = measure.crossings(time_axis, trace, 0.4 * level, kind)
        high = measure.crossings(time_axis, trace, 1.6 * level, kind)
        start = low[low <= when][-1] if kind == "rise" else high[high <= when][-1]
        end = high[high >= when][0] if kind == "rise" else low[low >= when][0]
        found.append((node, when, (end - start) / 0.6))
        after = when
    return found


def chain_jitter(noise, windows):
    """Timing variance and flicker term of a chain's edge, each stage's charge noise over its current."""
    white, flicker = 0.0, 0.0
    for (spectrum, current), window in zip(noise, windows):
        if not abs(current) > 0:
            raise JitterError("a frozen stage carries no current")
        white += spectrum.white / 2 * window / current ** 2
        flicker += (window / current) ** 2 * spectrum.flicker / 2
    return white, flicker


def slope_of(params, coarse, vctrl):
    """Ring period against vctrl at the band, from the band table."""
    bands = characterise.Bands(temps=params.band_temps_c, codes=params.band_codes, vctrl=params.band_vctrl,
                               period=params.band_period)
    step = 0.01
    return abs(characterise.band_period(bands, params.temp_c, coarse, vctrl + step)
               - characterise.band_period(bands, params.temp_c, coarse, vctrl - step)) / (2 * step)


def charge_slope(params):
    """Charge per second of error at the pin offset, from the measured charge curve."""
    error = np.asarray(params.pfd_error)
    charge = np.asarray(params.pfd_charge)
    offset = params.pin_offset_s
    below = np.nonzero(error < offset)[0]
    above = np.nonzero(error > offset)[0]
    if not len(below) or not len(above):
        raise JitterError("the charge curve does not bracket the pin offset")
    low, high = below[-1], above[0]
    return float((charge[high] - charge[low]) / (error[high] - error[low]))


def measure_inputs(corner, params):
    """Every input of the estimate from five runs at the corner: pilot, kicks, ring, buffer and pump noise."""
    bands = characterise.Bands(temps=params.band_temps_c, codes=params.band_codes, vctrl=params.band_vctrl,
                               period=params.band_period)
    coarse, vctrl = characterise.band_near(bands, corner.temp)
    guess = characterise.band_period(bands, corner.temp, coarse, vctrl)
    folder = corner.folder
    level = corner.vdd / 2
    spent = characterise.cpu_seconds()

    # PILOT
    raw = characterise.run_spice(folder, "rj_pilot", pilot_deck(corner, coarse, vctrl))
    waves = measure.read_raw(raw, [f"v({node})" for node in HELD])
    edges = measure.crossings(waves["time"], waves["v(ring)"], level, "rise")
    edges = edges[edges > KICK_START / 2]
    if len(edges) < 3:
        raise JitterError(f"the pilot holds {len(edges)} settled ring edges, fewer than three")
    guess = float(np.mean(np.diff(edges)))
    cycle = edges[-2]
    crossings = crossing_phases(waves, level, guess, cycle)

    # IMPULSE SENSITIVITY
    plan = kick_plan(edges[-1], guess, crossings)
    raw = characterise.run_spice(folder, "rj_kicks", kick_deck(corner, coarse, vctrl, guess, plan))
    kicked = measure.read_raw(raw, ["v(ring)"])
    period, phases, shifts = kick_shifts(measure.crossings(kicked["time"], kicked["v(ring)"], level, "rise"),
                                         plan, guess)
    sensitivity = shifts / KICK_CHARGE
    print(f"rj kicks: period {period * 1e12:.2f} ps, coarse {coarse}, vctrl {vctrl:.4f} V, "
          f"{len(plan)} kicks of {KICK_CHARGE * 1e15:g} fC, edge shift per charge by phase (T):")
    for node in RING_NODES:
        picks = sorted((phases[k], sensitivity[k]) for k, (name, _) in enumerate(plan) if name == node)
        print(f"  {node}: " + ", ".join(f"{phase:.3f} {value * 1e-3:+.3f} ps/fC" for phase, value in picks))

    # RING NOISE
    # Held at every crossing, and the cycle average taken by the trapezoid rule between them. Each
    # crossing carries the largest sensitivity of its stretch, so the average errs high.
    grid = np.sort(np.concatenate([crossings[node] for node in RING_NODES]))
    weights, freezes = [], []
    for phase in grid:
        freezes.append(instant_levels(waves, cycle + phase * period, RING_NODES))
        row = []
        for node in RING_NODES:
            picks = [k for k, (name, _) in enumerate(plan) if name == node]
            row.append(float(periodic(phases[picks], sensitivity[picks], phase)))
        weights.append(row)
    text = noise_log(folder, "rj_ring_noise", ring_noise_deck(corner, coarse, vctrl, freezes, weights))
    slope = [spectrum for spectrum, _ in read_noise(text, range(len(grid)), currents=False).values()]
    ring_white = cycle_mean(grid, [spectrum.white for spectrum in slope])
    # The flicker of each instant is taken as fully correlated over the cycle and of one sign, which
    # bounds the upconversion from above.
    ring_flicker = cycle_mean(grid, [np.sqrt(spectrum.flicker) for spectrum in slope]) ** 2

    # BUFFER NOISE
    held = ("ring", "ref_in") + REF_CHAIN + OUT_CHAIN
    reference = chain_crossings(waves, REF_CHAIN, REF_EDGE - 0.1e-9, level)
    output = chain_crossings(waves, OUT_CHAIN, cycle, level)
    points = [(node, instant_levels(waves, when, held)) for node, when, _ in reference + output]
    text = noise_log(folder, "rj_buffer_noise", buffer_noise_deck(corner, points))
    noise = read_noise(text, range(len(points)))
    found = [noise[index] for index in range(len(points))]
    chains = {"reference": chain_jitter(found[:len(reference)], [window for _, _, window in reference]),
              "output": chain_jitter(found[len(reference):], [window for _, _, window in output])}

    # PUMP NOISE
    text = noise_log(folder, "rj_pump_noise", pump_noise_deck(corner, vctrl))
    pump = [spectrum for spectrum, _ in read_noise(text, range(2), currents=False).values()]
    charge_white = pump[0].white / 2 * T_REF + pump[1].white / 2 * OVERLAP_S
    charge_flicker = (T_REF ** 2 * pump[0].flicker + OVERLAP_S ** 2 * pump[1].flicker) / 2

    gain = slope_of(params, coarse, vctrl)
    beta = N_DIVIDE * gain * charge_slope(params) / params.c_loop
    if not 0 < beta < 2:
        raise JitterError(f"loop correction per injection {beta:.3f} is outside 0 to 2")
    print(f"rj loop: period slope {gain * 1e12:.1f} ps/V, correction per injection {beta:.3f}")
    print(f"cpu_rj_s = {characterise.cpu_seconds() - spent:.1f}")
    return Inputs(period=float(period), n=N_DIVIDE, ring_white=ring_white, ring_flicker=ring_flicker,
                  reference_white=chains["reference"][0], reference_flicker=chains["reference"][1],
                  output_white=chains["output"][0], output_flicker=chains["output"][1],
                  pump_charge_white=charge_white, pump_charge_flicker=charge_flicker, c_loop=params.c_loop,
                  gain=gain, beta=float(beta),
                  runs=["rj_pilot", "rj_kicks", "rj_ring_noise", "rj_buffer_noise", "rj_pump_noise"])


def noise_log(folder, name, text):
    log = Path(characterise.run_spice(folder, name, text, raw=False)).read_text(errors="replace")
    if "noise_done" not in log:
        raise JitterError(f"{name}: ngspice stopped before the end of its control block")
    return log
