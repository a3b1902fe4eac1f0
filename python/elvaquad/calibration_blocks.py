"""Block characterisation for the model: branch ratios and comparator offset."""

import numpy as np

from elvaquad import model
from elvaquad.spice import SpiceError, run_deck

BRANCHES = ("a", "c", "f1", "f2", "g", "h", "j")
TRIM_CODES = 16
SLOT_NS = 50.0

# Bounds of either vcal level from vref, in V; a rail level or a dead generator falls outside
LEVEL_MIN_V = 0.15
LEVEL_MAX_V = 0.5

# Trim codes measured; the others are built from them, because the trim units add as
# capacitors (within 0.014% of the ratio, a twentieth of a step, on the trim bench at tt)
MEASURED_CODES = (0, 1, 2, 4, 8)


def share_counts(codes):
    """Three shares at the first code, which also gives the fixed step c, and two at the others."""
    return [3 if index == 0 else 2 for index in range(len(codes))]


def code_starts(codes):
    """Start of each code's SOC slot, in ns; each code takes SOC and an S and T slot a share."""
    starts, time = [], 0.0
    for count in share_counts(codes):
        starts.append(time)
        time += (1 + 2 * count) * SLOT_NS
    return starts, time


def phase_source(name, starts, rise=2.0, fall=0.5):
    """Phase request high over the slots that start at the given times, through a kit buffer.

    The request rises 2 ns into its slot and falls 0.5 ns after the slot ends, which leaves a
    gap of 1.5 ns between adjacent phases, as the phase generator's blanking does.
    """
    return window_source(name, [(start + rise, start + SLOT_NS + fall) for start in starts])


def window_source(name, windows):
    """Line high over each (rise, fall) window in ns, through a kit buffer."""
    points = ["0 0"]
    for up, down in windows:
        points.append(f"{up:g}n 0 {up + 0.2:g}n {{vdd}} {down:g}n {{vdd}} {down + 0.2:g}n 0")
    body = "\n+ ".join(points)
    return [f"v{name} {name}_src 0 pwl({body})",
            f"xb{name} {name}_src 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"]


def ratio_deck(codes=MEASURED_CODES):
    """Seven branches sampling vcal from the level generator, sharing C1a with C1b at each code.

    Each code runs SOC, S with bit 1, T, then S with bit 0 and T for each further share, as the
    trim bench does. The SOC keeps every code's shares at the same levels, because the retention
    moves by about 0.3% when the first share starts 0.1 V higher. After the last share cal_pol
    falls and one more S slot with bit 1 reads the low level while the branches sample it.
    """
    starts, length = code_starts(codes)
    counts = share_counts(codes)
    sample_slots = [start + (1 + 2 * share) * SLOT_NS
                    for start, count in zip(starts, counts) for share in range(count)]
    low_slot = length
    lines = [
        "* Supplies, reference and the vcal generator, high until the last share is read",
        "vdd vdd 0 {vdd}",
        "vrefsrc vref_src 0 {vref}",
        "rref vref_src vref 20",
        "ven en 0 {vdd}",
    ]
    lines += window_source("pol", [(1.0, low_slot + 0.5)])
    lines += [
        "vinsrc vin_src 0 {vref}",
        "rin vin_src vin 100",
        "vsum sum 0 {vref}",
        "",
        "* Phase lines from kit buffers",
    ]

    # Phase lines without the clock, because the share only sets b1's retention
    # The bit and trim lines move on phase edges, which saves the time points of edges of their own.
    lines += phase_source("psoc", starts)
    lines += phase_source("ps", sample_slots + [low_slot])
    lines += phase_source("pt", [start + SLOT_NS for start in sample_slots])
    bit_windows = [(start + 2.0, start + 2 * SLOT_NS + 0.5) for start in starts]
    lines += window_source("bit", bit_windows + [(low_slot + 2.0, low_slot + SLOT_NS + 0.5)])
    lines += ["vpeoc peoc 0 0", "cps ps 0 40f", "cpt pt 0 40f", "cpsoc psoc 0 40f", "",
              "* Trim lines, changed as SOC begins"]

    # Trim lines
    for bit in range(4):
        points = []
        previous = "0"
        for start, code in zip(starts, codes):
            level = "{vdd}" if code >> bit & 1 else "0"
            points.append(f"{start + 2.0:g}n {previous} {start + 2.2:g}n {level}")
            previous = level
        lines.append(f"vt{bit} t{bit}_src 0 pwl(0 0 {' '.join(points)})")
        lines.append(f"rt{bit} t{bit}_src t{bit} 1k")

    # Seven positive branches, each with its own mismatch
    # In calibration one branch at a time samples vcal, and seven on one generator sag by 75 mV,
    # so branch A alone loads the generator and the others sample an ideal copy of its output.
    lines += ["", "* Seven positive branches, A on the generator and the others on a copy of it",
              "xgen vdd 0 vref pol en vcal vcal", "cwcal vcal 0 60f", "ecopy vcal_copy 0 vcal 0 1"]
    for name in BRANCHES:
        feed = "vcal" if name == BRANCHES[0] else "vcal_copy"
        lines.append(f"xbr{name} vin sum vref {feed} ps pt psoc peoc bit vdd 0 vdd t0 t1 t2 t3 vdd 0 branch")

    # Read each share from b1 over the last 10 ns of its T slot
    # trtol=40 takes a fifth fewer time points than 20, which halved them against the default,
    # and moved no ratio by more than 0.02% at tt or ff_hot.
    # Both levels are read over the last 10 ns of an S slot in which branch A samples vcal.
    saves = " ".join(f"v(xbr{name}.b1)" for name in BRANCHES)
    high_from = starts[0] + 2 * SLOT_NS - 10
    low_from = low_slot + SLOT_NS - 10
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"save v(vref) v(vcal) {saves}",
        "option reltol=1e-4 trtol=40",
        f"tran 0.1n {low_slot + SLOT_NS + 2:g}n 0 3n",
    ]
    for level, start in (("high", high_from), ("low", low_from)):
        lines += [
            f"meas tran vcal_{level} avg v(vcal) from={start:g}n to={start + 9:g}n",
            f"meas tran vref_{level} avg v(vref) from={start:g}n to={start + 9:g}n",
            f"let cal_{level}_v = vcal_{level} - vref_{level}",
            f"echo \"cal_{level}_v = $&cal_{level}_v\"",
        ]
    for name in BRANCHES:
        lines.append(f"let share_{name} = v(xbr{name}.b1) - v(vref)")
    for index, (start, count) in enumerate(zip(starts, counts)):
        for name in BRANCHES:
            for share in range(count):
                end = start + (3 + 2 * share) * SLOT_NS
                figure = f"share_{name}_{index}_{share}"
                lines.append(f"meas tran {figure} avg share_{name} from={end - 10:g}n to={end - 1:g}n")
                lines.append(f"echo \"{figure} = $&{figure}\"")
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def check_retention(beta, shares):
    if not 0.4 < beta < 0.6:
        raise SpiceError(f"retention {beta:.4f} from shares {shares} is outside 0.4 to 0.6")
    return beta


def retention_and_step(shares):
    """b1's retention and fixed step from three shares of one code, share[n+1] = beta share[n] + c."""
    first, second, third = shares
    if first < 0.05 or abs(second - first) < 1e-6:
        raise SpiceError(f"shares {shares} did not decay as a share should")
    beta = check_retention((third - second) / (second - first), shares)
    return beta, second - beta * first


def retention(shares, step):
    """b1's retention from two shares, with the fixed step c of the first code."""
    first, second = shares
    if first < 0.05:
        raise SpiceError(f"shares {shares} did not decay as a share should")
    return check_retention((second - step) / first, shares)


def expand_codes(ratios_by_code):
    """Ratio at every trim code from the ratios at codes 0, 1, 2, 4 and 8."""
    base = ratios_by_code[0]
    steps = [ratios_by_code[1 << bit] - base for bit in range(4)]
    return np.array([base + sum(steps[bit] for bit in range(4) if code >> bit & 1)
                     for code in range(TRIM_CODES)])


def ratios_from_figures(figures, codes=MEASURED_CODES):
    """C1b to C1a ratio of each branch at every trim code, shape (7, 16).

    The fixed step c (the T switch's and the a1 tie's charge over the shared capacitance) is
    taken from the first code; it moves with the trim by 2% of about 1 mV, which is 3e-5 of a
    retention read from a 0.45 V share.
    """
    table = np.zeros((len(BRANCHES), TRIM_CODES))
    for row, name in enumerate(BRANCHES):
        measured = {}
        step = None
        for index, (code, count) in enumerate(zip(codes, share_counts(codes))):
            try:
                shares = [figures[f"share_{name}_{index}_{share}"] for share in range(count)]
            except KeyError as error:
                raise SpiceError(f"ratio deck printed no {error.args[0]}") from None
            if step is None:
                beta, step = retention_and_step(shares)
            else:
                beta = retention(shares, step)
            measured[code] = beta / (1.0 - beta)
        table[row] = expand_codes(measured)
    return table


def cal_levels(figures, deck="ratio deck"):
    """High and low vcal levels from vref, which must lie on either side of it."""
    try:
        high, low = figures["cal_high_v"], figures["cal_low_v"]
    except KeyError as error:
        raise SpiceError(f"{deck} printed no {error.args[0]}") from None
    if not (LEVEL_MIN_V < high < LEVEL_MAX_V and -LEVEL_MAX_V < low < -LEVEL_MIN_V):
        raise SpiceError(f"{deck} read vcal at {high:+.4f} and {low:+.4f} V from vref")
    return high, low


def branch_ratios():
    """Run the ratio deck at this corner and seed; ratios (7, 16) and both vcal levels."""
    figures = run_deck("ratio", ratio_deck(), kit_cells=True)
    high, low = cal_levels(figures)
    return ratios_from_figures(figures), high, low


# Comparator trip point, read from a staircase of decisions after one auto-zero
TRIP_STEP_MV = 0.5
TRIP_RANGE_MV = 3.0
DECISION_NS = 50.0
DECISIONS_FROM_NS = 350.0


def trip_levels():
    """Input offsets of the staircase, in mV, from -3 to +3 mV in steps of 0.5 mV."""
    count = int(round(2 * TRIP_RANGE_MV / TRIP_STEP_MV)) + 1
    return [-TRIP_RANGE_MV + TRIP_STEP_MV * k for k in range(count)]


def comparator_deck():
    """Comparator tracking vref + 50 mV, holding it, auto-zeroing once and deciding on a staircase.

    Each decision has its own latch clock 30 ns after the input steps, so one run reads the trip
    point to half a millivolt where the comparator bench bisects it over eight runs.
    """
    levels = trip_levels()
    length = DECISIONS_FROM_NS + len(levels) * DECISION_NS
    steps = ["0 {vref+0.05}"]
    clock = ["0 0"]
    previous = 0.05
    for k, level in enumerate(levels):
        start = DECISIONS_FROM_NS + k * DECISION_NS
        value = 0.05 + level * 1e-3
        steps.append(f"{start:g}n {{vref+{previous:.7g}}} {start + 0.2:g}n {{vref+{value:.7g}}}")
        previous = value
        rise = start + 30.0
        fine = " ".join(f"{rise + 0.3 + 0.1 * n:.1f}n {{vdd}}" for n in range(30))
        clock.append(f"{rise:g}n 0 {rise + 0.2:g}n {{vdd}} {fine} {start + 45:g}n {{vdd}} "
                     f"{start + 45.2:g}n 0")
    vin_points = "\n+ ".join(steps)
    clock_points = "\n+ ".join(clock)
    lines = [
        "* Supplies and reference, the comparator on its own supply",
        "vdd vdd 0 {vdd}",
        "vddc vddc 0 {vdd}",
        "vrefsrc vref_src 0 {vref}",
        "rref vref_src vref 20",
        "",
        "* Bias, with the two OTA outputs on diode loads",
        "xbias vdd 0 ib1 ib2 ibc bias",
        "xloadota1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xloadota2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "",
        "* Input staircase about the tracked level",
        f"vin vin_src 0 pwl({vin_points})",
        "rvin vin_src vin 1k",
        "",
        "* Track until 250 ns, auto-zero from 270 to 320 ns, then one latch clock a step",
        "vsmp smp_src 0 pwl(0 {vdd} 250n {vdd} 250.2n 0)",
        "vaz az_src 0 pwl(0 0 270n 0 270.2n {vdd} 320n {vdd} 320.2n 0)",
        f"vclk clk_src 0 pwl({clock_points})",
        "ven en_src 0 {vdd}",
        "xbsmp smp_src 0 0 vdd vdd smp sky130_fd_sc_hd__buf_2",
        "xbaz az_src 0 0 vdd vdd az sky130_fd_sc_hd__buf_2",
        "xbclk clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2",
        "xben en_src 0 0 vdd vdd en sky130_fd_sc_hd__buf_2",
        "",
        "* Comparator, its output on one logic input",
        "xdut vddc 0 vin vref smp az clk en out ibc comparator",
        "xbout out 0 0 vdd vdd out_buf sky130_fd_sc_hd__buf_2",
        "cwirein vin 0 20f",
        "cwireout out 0 10f",
        "",
        ".control",
        "set num_threads=1",
        "option method=gear",
        "save v(vdd) v(out)",
        f"tran 0.1n {length:g}n 0 5n",
        "meas tran vsupply find v(vdd) at=10n",
    ]

    # Read each decision just before the next step
    for k in range(len(levels)):
        at = DECISIONS_FROM_NS + k * DECISION_NS + 48
        lines.append(f"meas tran decision_{k} find v(out) at={at:g}n")
        lines.append(f"let high_{k} = decision_{k} / vsupply")
        lines.append(f"echo \"high_{k} = $&high_{k}\"")
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def trip_point(highs, levels=None):
    """Trip point in mV from the staircase's decisions, as fractions of the supply.

    Every decision must resolve, and the staircase must hold both answers. The trip is taken
    between the last low and the first high of the decisions counted in order, which is exactly
    the crossing for a clean staircase and the median for one that chatters.
    """
    levels = trip_levels() if levels is None else levels
    if len(highs) != len(levels):
        raise SpiceError(f"{len(highs)} decisions for {len(levels)} steps")
    decided = []
    for k, high in enumerate(highs):
        if 0.2 < high < 0.8:
            raise SpiceError(f"decision {k} at {high:.2f} of the supply did not resolve")
        decided.append(high >= 0.8)
    lows = decided.count(False)
    if lows == 0 or lows == len(levels):
        raise SpiceError("the trip point is outside the staircase")
    return (levels[lows - 1] + levels[lows]) / 2


def comparator_offset_mv():
    """Trip point of the comparator against its held value at this corner and seed, in mV."""
    figures = run_deck("comparator", comparator_deck(), kit_cells=True)
    try:
        highs = [figures[f"high_{k}"] for k in range(len(trip_levels()))]
    except KeyError as error:
        raise SpiceError(f"comparator deck printed no {error.args[0]}") from None
    return trip_point(highs)


# F2 on its negative network, for the dnl bench
# Each segment is (trim code, fed from vcal, vcal level, bits of its shares); a level of None
# takes vcal from the level generator.
OUTPUT_LEVEL = 0.3
F2_START_NS = 200.0


def f2_segments(codes=MEASURED_CODES):
    """Shares from the level generator for the search, then all-ones shares at code 8 for the residue.

    The all-ones shares run once from vcal held at the output's level and once from the OTA in
    hold, so that the two differ only by the feed.
    """
    segments = [(code, True, None, [1, 0, 0] if index == 0 else [1, 0])
                for index, code in enumerate(codes)]
    segments.append((8, True, f"{{vref+{OUTPUT_LEVEL}}}", [1, 1, 1]))
    segments.append((8, False, f"{{vref+{OUTPUT_LEVEL}}}", [1, 1, 1]))
    return segments


def level_source(name, changes, first="0", resistance="1k"):
    """Static line through a resistance, changed 1 ns into the SOC slot of each segment."""
    points = [f"0 {first}"]
    previous = first
    for time, level in changes:
        points.append(f"{time + 1.0:g}n {previous} {time + 1.2:g}n {level}")
        previous = level
    body = "\n+ ".join(points)
    return [f"v{name} {name}_src 0 pwl({body})", f"r{name} {name}_src {name} {resistance}"]


def f2_deck(segments=None):
    """F2 negative beside C, both on the second OTA in hold, B at 1 pF and vout at vref + 0.3 V."""
    segments = f2_segments() if segments is None else segments
    starts, time = [], F2_START_NS
    for segment in segments:
        starts.append(time)
        time += (1 + 2 * len(segment[3])) * SLOT_NS
    length = time
    samples = [(start + (1 + 2 * k) * SLOT_NS, bit)
               for start, segment in zip(starts, segments) for k, bit in enumerate(segment[3])]
    lines = [
        "* Supplies and reference",
        "vdd vdd 0 {vdd}",
        "vrefsrc vref_src 0 {vref}",
        "rref vref_src vref 20",
        "",
        "* Bias and the second integrator in hold with B at 1 pF, released at 100 ns",
        "xbias vdd 0 ib1 ib2 ibc bias",
        "xloadota1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xloadcmp ibc ibc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xota vdd 0 vref sum2 vout ib2 ota",
        "xarray sum2 vout 0 0 0 rst rstb vdd 0 intcap",
        "vrst rst_src 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)",
        "vrstb rstb_src 0 pwl(0 0 100n 0 100.2n {vdd})",
        "xbrst rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2",
        "xbrstb rstb_src 0 0 vdd vdd rstb sky130_fd_sc_hd__buf_2",
        "",
        "* Set vout to vref + 0.3 V through the I capacitor",
        f"vistep i_src 0 pwl(0 {{vref}} 120n {{vref}} 122n {{vref-{OUTPUT_LEVEL}}})",
        "ri i_src ivin 100",
        "vhold hold 0 0",
        "xicap ivin sum2 vref hold vdd 0 icap",
        "",
        "* Phase lines from kit buffers",
    ]
    lines += phase_source("psoc", starts)
    lines += phase_source("ps", [time for time, _ in samples])
    lines += phase_source("pt", [time + SLOT_NS for time, _ in samples])
    lines += phase_source("bit", [time for time, bit in samples if bit])
    lines += ["vpeoc peoc 0 0", "cps ps 0 60f", "cpt pt 0 60f", "cpsoc psoc 0 60f", ""]

    # Trim, feed and vcal level of F2 at each segment
    lines.append("* F2's trim, input select and vcal, static within each segment")
    for bit in range(4):
        changes = [(start, "{vdd}" if segment[0] >> bit & 1 else "0")
                   for start, segment in zip(starts, segments)]
        lines += level_source(f"t{bit}", changes)
    lines += level_source("cal", [(start, "{vdd}" if segment[1] else "0")
                                  for start, segment in zip(starts, segments)])

    # vcal from the generator or from a held level, through ideal switches
    # The generator's low level is read on its own output during the last segment, where the
    # held level feeds vcal.
    generated = [(start, "{vdd}" if segment[2] is None else "0")
                 for start, segment in zip(starts, segments)]
    held = [(start, segment[2] or "{vref}") for start, segment in zip(starts, segments)]
    lines += level_source("gensel", generated)
    lines += level_source("held", held, first="{vref}", resistance="1")
    lines += window_source("pol", [(1.0, starts[-1] + 0.5)])
    lines += [
        "ven en 0 {vdd}",
        "xgen vdd 0 vref pol en gen vcal",
        "cwgen gen 0 60f",
        "sgen vcal gen gensel 0 genon",
        "sheld vcal held 0 gensel heldon",
        ".model genon sw vt=0.8 vh=0.1 ron=1 roff=1e12",
        ".model heldon sw vt=-0.8 vh=0.1 ron=1 roff=1e12",
        "",
        "* F2 and C, both negative, sample vout in every S; C dumps into a stand-in summing node",
        "xf2 vout sum2 vref vcal ps pt psoc peoc bit 0 vdd cal t0 t1 t2 t3 vdd 0 branch",
        "xc vout sumc vref vcal ps pt psoc peoc bit 0 vdd 0 0 0 0 vdd vdd 0 branch",
        "vsumc sumc 0 {vref}",
        "",
        "* Other loads: the comparator input, wiring, and the idle A, H and J switches on sum2",
        "xcapcmp vout 0 sky130_fd_pr__cap_mim_m3_1 w=3 l=3",
        "cwireout vout 0 60f",
        "cwire2 sum2 0 100f",
        "",
        ".control",
        "set num_threads=1",
        "save v(vref) v(vout) v(vcal) v(gen) v(xf2.b1)",
        "option reltol=1e-4 trtol=20",
        f"tran 0.1n {length:g}n 0 3n",
        f"meas tran vout_level avg v(vout) from={F2_START_NS - 20:g}n to={F2_START_NS - 1:g}n",
        f"meas tran vref_level avg v(vref) from={F2_START_NS - 20:g}n to={F2_START_NS - 1:g}n",
        "let output_level_v = vout_level - vref_level",
        "echo \"output_level_v = $&output_level_v\"",
        "let share_f2 = v(xf2.b1) - v(vref)",
    ]

    # Generator levels, high as F2 samples it and low on the idle output at the end
    high_from = starts[0] + 2 * SLOT_NS - 10
    for level, node, start in (("high", "vcal", high_from), ("low", "gen", length - 10)):
        lines += [
            f"meas tran gen_{level} avg v({node}) from={start:g}n to={start + 9:g}n",
            f"meas tran ref_{level} avg v(vref) from={start:g}n to={start + 9:g}n",
            f"let cal_{level}_v = gen_{level} - ref_{level}",
            f"echo \"cal_{level}_v = $&cal_{level}_v\"",
        ]

    # Read each share from b1 over the last 10 ns of its T slot
    for index, (start, segment) in enumerate(zip(starts, segments)):
        for share in range(len(segment[3])):
            end = start + (3 + 2 * share) * SLOT_NS
            figure = f"share_f2_{index}_{share}"
            lines.append(f"meas tran {figure} avg share_f2 from={end - 10:g}n to={end - 1:g}n")
            lines.append(f"echo \"{figure} = $&{figure}\"")
    lines += [".endc"]
    return "\n".join(lines) + "\n"


def f2_from_figures(figures, codes=MEASURED_CODES):
    """F2's ratio at every trim code fed from vcal, and the residue of its OTA feed.

    The all-ones shares follow share[n+1] = slope share[n] + d. Fed from vcal the slope is the
    retention; fed from the OTA the sampled input also follows b1 by the residue, so the slope is
    retention + (1 - retention) residue.
    """
    def shares(index, count):
        try:
            return [figures[f"share_f2_{index}_{share}"] for share in range(count)]
        except KeyError as error:
            raise SpiceError(f"F2 deck printed no {error.args[0]}") from None

    measured, step = {}, None
    for index, code in enumerate(codes):
        if step is None:
            beta, step = retention_and_step(shares(index, 3))
        else:
            beta = retention(shares(index, 2), step)
        measured[code] = beta / (1.0 - beta)
    count = len(codes)
    stiff, _ = retention_and_step(shares(count, 3))
    fed, _ = retention_and_step(shares(count + 1, 3))
    residue = (fed - stiff) / (1.0 - stiff)
    if not -0.2 < residue < 0.2:
        raise SpiceError(f"residue {residue:.4f} of the OTA feed is outside +-0.2")
    return expand_codes(measured), residue


def f2_characterise():
    """Run the F2 deck at this corner and seed; ratios (16), residue, vout's level and both vcal levels."""
    figures = run_deck("f2", f2_deck(), kit_cells=True)
    if "output_level_v" not in figures:
        raise SpiceError("F2 deck printed no output level")
    high, low = cal_levels(figures, "F2 deck")
    ratios, residue = f2_from_figures(figures)
    return ratios, residue, figures["output_level_v"], high, low


def calibration_setup(vdd, vref):
    """Characterise the seven branches and the comparator, and build the model's parameters.

    Returns the ratios (7, 16), both vcal levels from vref, the comparator's trip in mV and the
    parameters with which the model calibrates.
    """
    ratios, cal_high, cal_low = branch_ratios()
    print(f"ratios read, vcal {cal_high:+.4f} and {cal_low:+.4f} V from vref", flush=True)
    offset_mv = comparator_offset_mv()
    print(f"comparator trip {offset_mv:+.3f} mV", flush=True)
    params = model.ratio_params(ratios, cal_high, cal_low, offset_mv, vdd, vref)
    return ratios, cal_high, cal_low, offset_mv, params
