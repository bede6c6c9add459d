import math
import re
from pathlib import Path

import numpy as np

from . import MeasureError
from . import spice
from .noise import device_generators, gain_curve, instance_path
from .raw import read_plot
from .waveform import resample, whole_periods

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
SOURCE_RESISTANCE = 1e3  # per side, as every bench
LOAD = 1e-12  # per side
ROLES = {"inp": ("i", "p"), "inn": ("i", "n"), "xp": ("x", "p"), "xn": ("x", "n"), "yp": ("y", "p"),
         "yn": ("y", "n"), "outp": ("z", "p"), "outn": ("z", "n"), "vdd": ("g", None), "vss": ("g", None)}
ORDER = "ixyz"
DEVICE_OF_SOURCE = {"x": 1, "y": 2, "z": 3}
MOS_VALUES = ["gm", "gds", "id", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo", "capbd", "capbs"]
CAP_NAMES = ["c_ix", "c_iy", "c_iz", "c_xy", "c_xz", "c_yz", "c_ii", "c_xx", "c_yy", "c_zz",
             "c_ix_cross", "c_iy_cross", "c_iz_cross", "c_xy_cross", "c_xz_cross", "c_yz_cross",
             "c_i", "c_x", "c_y", "c_z"]
# Relative drift is taken against at least these, so a femtofarad coupling can't dominate it
DRIFT_FLOOR = {"c_": 10e-15, "gds": 1e-7, "a3": 0.5, "noise_white": 1e-17, "noise_flicker": 1e-13,
               "tail_white": 1e-26, "tail_flicker": 1e-22, "tail_tc": 1e-4, "is_texp": 0.1, "vt_tc": 1e-4,
               "n_texp": 0.01, "n_low_texp": 0.01}
SKIPPED_IN_DRIFT = {"vdd_logic", "v_smooth", "r_park", "i_floor", "v_tail", "tnom"}


# NETLIST

def subcircuit_lines(text, name):
    """The cards of one .subckt, with continuation lines joined and comments dropped."""
    cards = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    inside, found = False, []
    for card in cards:
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, found = True, [card]
        elif inside:
            found.append(card)
            if words[0].lower() == ".ends":
                return found
    raise MeasureError(f"no complete .subckt {name} in the netlist")


def read_core(text):
    """Transistors, MIM capacitors and wiring capacitors of ladder_core, with their nodes."""
    lines = subcircuit_lines(text, "ladder_core")
    ports = [word.lower() for word in lines[0].split()[2:]]
    if sorted(ports) != sorted(ROLES):
        raise MeasureError(f"ladder_core has ports {ports}, not {sorted(ROLES)}")
    mos, mim, wires = [], [], []
    for card in lines[1:-1]:
        words = [word.lower() for word in card.split()]
        kind = words[0][0]
        if kind == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes.pop()
            if model.startswith("sky130_fd_pr__nfet") and len(nodes) == 4:
                mos.append((words[0], oriented(dict(zip("dgsb", nodes)))))
            elif model.startswith("sky130_fd_pr__cap_mim") and len(nodes) == 2:
                mim.append((words[0], nodes))
            else:
                raise MeasureError(f"unexpected device in ladder_core: {card}")
        elif kind == "c" and len(words) >= 4:
            wires.append((words[1], words[2], spice_value(words[3])))
        else:
            raise MeasureError(f"unexpected card in ladder_core: {card}")
    for _, nodes in mos:
        if any(nodes[terminal] not in ROLES for terminal in "dgsb"):
            raise MeasureError(f"a transistor of ladder_core has an internal node: {nodes}")
    if not mos or not mim:
        raise MeasureError("ladder_core holds no transistors or no MIM capacitors")
    return mos, mim, wires


def spice_value(text):
    from .cli import value
    try:
        return value(text)
    except ValueError as error:
        raise MeasureError(str(error)) from None


def oriented(nodes):
    """Terminals named by function: the extraction may list a drain as source, and the body is the source here."""
    nodes = dict(nodes, swapped=False)
    if nodes["b"] == nodes["d"] != nodes["s"]:
        nodes.update(d=nodes["s"], s=nodes["d"], swapped=True)
    elif nodes["b"] != nodes["s"]:
        raise MeasureError(f"a core transistor has its body on neither source nor drain: {nodes}")
    return nodes


def device_number(nodes):
    """1 for a follower, 2 and 3 for the active inductor, by the role of the source."""
    role = ROLES[nodes["s"]][0]
    if role not in DEVICE_OF_SOURCE or ROLES[nodes["d"]][0] not in ("g", "x", "y"):
        raise MeasureError(f"a transistor with source {nodes['s']} fits no ladder device")
    return DEVICE_OF_SOURCE[role]


# CAPACITANCES

def capacitance_key(first, second):
    """Model parameter of a capacitor between two core nodes, or None when it shorts or sits on ground."""
    (role_a, side_a), (role_b, side_b) = ROLES[first], ROLES[second]
    if role_a == "g" and role_b == "g":
        return None
    if role_a == "g" or role_b == "g":
        return "c_" + (role_b if role_a == "g" else role_a)
    if first == second:
        return None
    pair = "".join(sorted(role_a + role_b, key=ORDER.index))
    if side_a == side_b:
        return "c_" + pair
    if role_a == role_b:
        return "c_" + pair
    return "c_" + pair + "_cross"


def sum_capacitances(pairs):
    """Model capacitances from (node, node, farad) triples of both sides.

    A P-to-N capacitor of equal roles is one physical capacitor; every other kind comes once per
    side, so the model's value is half of the sum.
    """
    totals = dict.fromkeys(CAP_NAMES, 0.0)
    for first, second, farad in pairs:
        if first not in ROLES or second not in ROLES:
            raise MeasureError(f"capacitor on unknown node {first} or {second}")
        if not (math.isfinite(farad) and farad >= 0):
            raise MeasureError(f"capacitor {first}-{second} has value {farad}")
        key = capacitance_key(first, second)
        if key is not None:
            totals[key] += farad
    for key in totals:
        if key not in ("c_ii", "c_xx", "c_yy", "c_zz"):
            totals[key] /= 2
    return totals


def device_capacitances(nodes, values):
    """(node, node, farad) of one transistor at its operating point: intrinsic plus overlap, and junctions.

    The larger intrinsic gate capacitance goes to the source that the body marks, because the
    simulator's source and drain follow the netlist, which an extraction may have swapped.
    """
    swapped = nodes["swapped"]
    listed_drain, listed_source = (nodes["s"], nodes["d"]) if swapped else (nodes["d"], nodes["s"])
    inner = sorted([max(-values["cgs"], 0.0), max(-values["cgd"], 0.0)])
    return [(nodes["g"], nodes["s"], inner[1]), (nodes["g"], nodes["d"], inner[0]),
            (nodes["g"], listed_source, values["cgso"]), (nodes["g"], listed_drain, values["cgdo"]),
            (nodes["g"], nodes["b"], max(-values["cgb"], 0.0) + values["cgbo"]),
            (listed_drain, nodes["b"], values["capbd"]), (listed_source, nodes["b"], values["capbs"])]


# EKV FIT

def ekv_shape(root):
    """gm n Ut / I as a function of the square root of the inversion coefficient."""
    return (1 - math.exp(-root)) / root if root > 1e-9 else 1 - root / 2


def ekv_fit(low, high, thermal):
    """Slope factor and specific current through two (current, gm) points of one device."""
    (i_low, gm_low), (i_high, gm_high) = sorted((low, high))
    if not (0 < i_low < i_high and gm_low > 0 and gm_high > 0):
        raise MeasureError(f"an EKV fit needs two positive, unequal currents and gm: {low}, {high}")
    ratio = (gm_high / i_high) / (gm_low / i_low)
    scale = math.sqrt(i_high / i_low)
    # The ratio falls from 1 in weak inversion to 1/scale in strong inversion.
    if not (1 / scale < ratio < 1):
        raise MeasureError(f"gm/I ratio {ratio:.4g} between the two points fits no EKV device")
    lower, upper = 1e-6, 1e4
    for _ in range(200):
        middle = math.sqrt(lower * upper)
        if ekv_shape(middle * scale) / ekv_shape(middle) > ratio:
            lower = middle
        else:
            upper = middle
    root_low = math.sqrt(lower * upper)
    specific = i_low / root_low ** 2
    slope = ekv_shape(root_low) * i_low / (gm_low * thermal)
    return slope, specific


def ekv_gm(current, slope, specific, thermal):
    return current * ekv_shape(math.sqrt(current / specific)) / (slope * thermal)


def ekv_overdrive(current, slope, specific, thermal):
    """VGS above the threshold that carries current."""
    return 2 * slope * thermal * math.log(math.expm1(math.sqrt(current / specific)))


def power_law(low, high):
    """Exponent p of y = y_high (x / x_high)^p through two (x, y) points."""
    (x_low, y_low), (x_high, y_high) = low, high
    if not (x_low > 0 and x_high > 0 and y_low > 0 and y_high > 0 and x_low != x_high):
        raise MeasureError(f"a power law needs positive, unequal points: {low}, {high}")
    return math.log(y_high / y_low) / math.log(x_high / x_low)


# NOISE AND DISTORTION

def fit_noise(frequency, density, low, high):
    """White density and flicker constant of density = white + flicker / f over [low, high].

    The fit weights each point by its own value, so both decades count alike.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 4:
        raise MeasureError(f"fewer than 4 noise points between {low:.4g} and {high:.4g} Hz")
    f, s = frequency[inside], density[inside]
    if not (np.all(np.isfinite(s)) and np.all(s > 0)):
        raise MeasureError("the noise density holds negative, zero or NaN points")
    basis = np.stack([np.ones_like(f), 1 / f], axis=1) / s[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def harmonic_phasors(time, signal, frequency, settle, orders=(1, 3), min_periods=4):
    """Complex peak amplitudes of the tone's harmonics over the whole periods after settle."""
    period = 1 / frequency
    begin, end, periods = whole_periods(np.asarray(time, dtype=float), period, settle, None, min_periods)
    points = 64 * periods
    _, samples = resample(time, signal, begin, end, points, max(orders) * frequency)
    spectrum = np.fft.rfft(samples) * 2 / points
    return [complex(spectrum[order * periods]) for order in orders]


def cubic_coefficient(fundamental, third, amplitude):
    """Input-referred a3 of y = g (x + a3 x^3) from output phasors, for an input of peak amplitude.

    In band the filter's phase is close to linear, so the third harmonic of the input cubic
    leaves with three times the fundamental's phase.
    """
    if not (abs(fundamental) > 0 and amplitude > 0):
        raise MeasureError("the tone has no amplitude")
    aligned = third * np.exp(-3j * np.angle(fundamental))
    return float(4 * aligned.real / (abs(fundamental) * amplitude ** 2))


# CARD

def card_text(parameters, name, header=()):
    lines = [f"* {line}" for line in header]
    lines.append(f".model {name} slateladder_va")
    for key, number in parameters.items():
        lines.append(f"+ {key}={number:.8g}")
    return "\n".join(lines) + "\n"


def read_card(text):
    """Parameters of the first .model card of a card file."""
    found, inside = {}, False
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith(".model"):
            if inside:
                break
            words = stripped.split()
            if len(words) < 3 or words[2].lower() != "slateladder_va":
                raise MeasureError(f"not a slateladder_va card: {stripped}")
            inside = True
            stripped = " ".join(words[3:])
        elif inside and stripped.startswith("+"):
            stripped = stripped[1:]
        elif inside and stripped and not stripped.startswith("*"):
            break
        else:
            continue
        for word in stripped.replace("(", " ").replace(")", " ").split():
            if "=" not in word:
                raise MeasureError(f"card word without a value: {word}")
            key, text_value = word.split("=", 1)
            found[key.lower()] = spice_value(text_value)
    if not found:
        raise MeasureError("the card has no slateladder_va parameters")
    return found


def drift_pct(card, fresh):
    """Largest relative difference of a card's parameters from a fresh fit, in percent, and its name."""
    missing = sorted(set(fresh) - set(card) - SKIPPED_IN_DRIFT)
    if missing:
        raise MeasureError(f"the card lacks {', '.join(missing)}")
    worst, name = 0.0, None
    for key, number in fresh.items():
        if key in SKIPPED_IN_DRIFT:
            continue
        floor = next((value for prefix, value in DRIFT_FLOOR.items() if key.startswith(prefix)), 0.0)
        scale = max(abs(number), floor)
        if scale == 0:
            continue
        drift = abs(card[key] - number) / scale * 100
        if drift > worst or name is None:
            worst, name = drift, key
    return worst, name


# BLOCK SIMULATIONS

# One copy of the tail whose code and range lines are altered between operating points. Ten copies
# in one operating point, as before, held 5.1 GB and took 36 s of one core, as the kit's devices are
# subcircuits with a model of their own per instance; the one copy holds 0.53 GB and takes 3 s, with
# the same currents to 1e-8.
TAIL = """slateladder model fit: tail current per code bit in both ranges
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vdd_logic}}
vhigh high 0 {{vdd}}
vout out 0 {out}
iref vdd iref 5u
vsp out p 0
vsn out n 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vrange range 0 0
xtail p n iref vcas c0 c1 c2 c3 range high 0 vddl vdd 0 tail_mirror
.csparam logic_high = {{vdd_logic}}
.control
set num_threads=1
{cases}
.endc
.end
"""

TAIL_CASE = """alter vc0 dc = {c0}
alter vc1 dc = {c1}
alter vc2 dc = {c2}
alter vc3 dc = {c3}
alter vrange dc = {range}
op
let tail_p{k} = i(vsp)
let tail_n{k} = i(vsn)
print tail_p{k} tail_n{k}"""

# The output currents become voltages through noiseless current-controlled sources, so .noise gives the
# short-circuit noise current of OUTP minus OUTN.
TAIL_NOISE = """slateladder model fit: tail output noise at code 15
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vddl vddl 0 {{vdd_logic}}
vhigh high 0 {{vdd}}
vout out 0 dc {out} ac 1
iref vdd iref 5u
vsp out p 0
vsn out n 0
hp np 0 vsp 1
hn nn 0 vsn 1
xtail p n iref vcas vddl vddl vddl vddl {range} high 0 vddl vdd 0 tail_mirror
.control
set num_threads=1
noise v(np, nn) vout dec 20 100 100meg
setplot noise1
write {raw} all
.endc
.end
"""

CORE = """slateladder model fit: core operating points, ac and noise
.include {header}
.include {netlist}
.include {parasitic}
vdd vdd 0 {{vdd}}
vcm cm 0 {{vdd-0.5}}
vin in_p cm dc 0 ac 1
{copies}
.control
set num_threads=1
op
{prints}
{analyses}
.endc
.end
"""

CORE_ANALYSES = """ac dec 100 10k 100meg
let gain = vdb(outp15, outn15)
let cut = gain[0] - 3
meas ac f3db_hz when gain = cut fall=1
noise v(outp15, outn15) vin dec 40 1k 100meg 1
setplot noise1
write noise.raw all"""

CORE_COPY = """rsp{tag} in_p inp{tag} 1k
rsn{tag} cm inn{tag} 1k
xcore{tag} inp{tag} inn{tag} xp{tag} xn{tag} yp{tag} yn{tag} outp{tag} outn{tag} vdd 0 ladder_core_parasitic
itp{tag} outp{tag} 0 {current:.6g}
itn{tag} outn{tag} 0 {current:.6g}
clp{tag} outp{tag} 0 1p
cln{tag} outn{tag} 0 1p"""

TONE = """slateladder model fit: core distortion at f-3dB/10
.include {header}
.include {netlist}
.include {parasitic}
vdd vdd 0 {{vdd}}
vcm cm 0 {{vdd-0.5}}
{copies}
.control
set num_threads=1
save {saves}
tran {step:.6g} {stop:.6g} 0 {step:.6g}
write tone.raw {saves}
.endc
.end
"""

TONE_COPY = """vsp{tag} in_p{tag} cm sin(0 {half:.6g} {tone:.8g})
vsn{tag} in_n{tag} cm sin(0 {minus:.6g} {tone:.8g})
rsp{tag} in_p{tag} inp{tag} 1k
rsn{tag} in_n{tag} inn{tag} 1k
xcore{tag} inp{tag} inn{tag} xp{tag} xn{tag} yp{tag} yn{tag} outp{tag} outn{tag} vdd 0 ladder_core_parasitic
itp{tag} outp{tag} 0 {current:.6g}
itn{tag} outn{tag} 0 {current:.6g}
clp{tag} outp{tag} 0 1p
cln{tag} outn{tag} 0 1p"""

TONE_AMPLITUDES = (0.1, 0.2)  # differential peak: 200 and 400 mVpp
TONE_SETTLE = 3
TONE_PERIODS = 4
TONE_STEPS = 400
PARASITIC = spice.ROOT / "cells/ladder_core_parasitic.spice"
FIT_TEMPERATURES = (-40.0, 27.0, 85.0)  # with the corner's own, for the temperature exponents
TAIL_NOISE_BAND = {0: (1e3, 5e6), 1: (1e3, 1e5)}
CODE_TAGS = {"15": (0, 15), "1": (0, 1), "15l": (1, 15), "1l": (1, 1)}  # core copies: range and code
TEMPERATURE = re.compile(r"^\.temp\s+\S+\s*$", re.IGNORECASE | re.MULTILINE)


def mos_path(tag, name):
    return f"m.xcore{tag}.xcore.{name}.msky130_fd_pr__nfet_01v8_lvt"


def header_at(folder, header, temperature):
    """A copy of the corner's header with only its temperature changed."""
    text = Path(header).read_text()
    if len(TEMPERATURE.findall(text)) != 1:
        raise MeasureError(f"{header} does not set the temperature in exactly one .temp line")
    copy = Path(folder) / f"header_{temperature:+.0f}c.spice"
    copy.write_text(TEMPERATURE.sub(f".temp {temperature:g}", text))
    return copy


def tail_currents(folder, header, netlist, out_v, name="fit_tail"):
    """Output current of one side per code bit and at code 15, in each range, from tail_mirror."""
    steps, cases = [], []
    for low in (0, 1):
        for code in (1, 2, 4, 8, 15):
            k = len(cases)
            levels = ["$&logic_high" if code >> bit & 1 else "0" for bit in range(4)]
            steps.append(TAIL_CASE.format(k=k, c0=levels[0], c1=levels[1], c2=levels[2], c3=levels[3],
                                          range="$&logic_high" if low else "0"))
            cases.append((low, code))
    deck = TAIL.format(header=header, netlist=netlist, out=out_v, cases="\n".join(steps))
    values = spice.run(deck, folder, name)
    found = {}
    for k, case in enumerate(cases):
        found[case] = (spice.printed(values, f"tail_p{k}") + spice.printed(values, f"tail_n{k}")) / 2
    if not all(0 < current < 1e-3 for current in found.values()):
        raise MeasureError(f"tail currents out of range: {found}")
    result = {}
    for low in (0, 1):
        bits = [found[low, 1 << bit] for bit in range(4)]
        code15 = found[low, 15]
        if abs(sum(bits) - code15) > 0.02 * code15:
            raise MeasureError(f"the code bits of range {low} sum to {sum(bits):.4g} A but code 15 gives "
                               f"{code15:.4g} A")
        result[low] = (bits, code15)
    return result


def follower_noise(plot, paths):
    """Input-referred density of the followers of both sides, V^2/Hz, from the per-device generators.

    A follower's gate noise adds straight to the input, so this is the sum of their gate-referred densities.
    """
    gain = np.abs(np.asarray(gain_curve(plot)))
    if not (np.all(np.isfinite(gain)) and np.all(gain > 0)):
        raise MeasureError("the core's noise gain holds zero or NaN points")
    density = np.zeros_like(gain)
    found = 0
    for device, names in device_generators(plot).items():
        if instance_path(device) not in paths:
            continue
        for name in names:
            generator = np.real(np.asarray(plot.vector(name)))
            if not (np.all(np.isfinite(generator)) and np.all(generator >= 0)):
                raise MeasureError(f"negative or NaN noise in {device}")
            density += generator ** 2
        found += 1
    if found != len(paths):
        raise MeasureError(f"the core's noise run has {found} of the {len(paths)} follower devices")
    return density / gain ** 2


def tail_noise(folder, header, netlist, out_v, low):
    """White and flicker densities of the tail's OUTP minus OUTN current at code 15, A^2/Hz and A^2."""
    raw = f"tail_noise{low}.raw"
    deck = TAIL_NOISE.format(header=header, netlist=netlist, out=out_v, range="vddl" if low else "0", raw=raw)
    spice.run(deck, folder, f"fit_tail_noise{low}")
    plot = read_plot(Path(folder) / raw, "noise spectral")
    return fit_noise(plot.axis(), np.real(plot.vector("onoise_spectrum")) ** 2, *TAIL_NOISE_BAND[low])


def core_points(folder, header, netlist, mos, mim, currents, analyses=True, name="fit_core"):
    """Operating-point values of every core device, and the node voltages, for each tail current."""
    copies, prints = [], []
    for tag, current in currents.items():
        copies.append(CORE_COPY.format(tag=tag, current=current))
        for index, (device, _) in enumerate(mos):
            for value in MOS_VALUES:
                prints.append(f"let m{tag}_{index}_{value} = @{mos_path(tag, device)}[{value}]")
        for node in ("xp", "xn", "yp", "yn", "outp", "outn"):
            prints.append(f"let v{tag}_{node} = v({node}{tag})")
    if analyses:
        for index, (device, _) in enumerate(mim):
            prints.append(f"let mim_{index} = @c.xcore15.xcore.{device}.c1[capacitance]")
        for node in ("xp", "xn", "yp", "yn", "outp", "outn"):
            prints.append(f"let junction_{node} = @d.xcore15.d{node.replace('out', 'z')}[cd]")
    names = [line.split()[1] for line in prints]
    prints += [f"print {' '.join(names[i:i + 8])}" for i in range(0, len(names), 8)]
    deck = CORE.format(header=header, netlist=netlist, parasitic=PARASITIC, copies="\n".join(copies),
                       prints="\n".join(prints), analyses=CORE_ANALYSES if analyses else "")
    return spice.run(deck, folder, name)


def device_points(values, mos, currents, vdd):
    """Per device number and copy: gm, gds and ID of one side, mean VGS and VDS."""
    get = lambda name: spice.printed(values, name.lower())  # noqa: E731
    points = {}
    for tag in currents:
        volts = {"vdd": vdd, "vss": 0.0, "inp": vdd - 0.5, "inn": vdd - 0.5}
        volts.update({node: get(f"v{tag}_{node}") for node in ("xp", "xn", "yp", "yn", "outp", "outn")})
        for number in (1, 2, 3):
            members = [index for index, (_, nodes) in enumerate(mos) if device_number(nodes) == number]
            if len(members) % 2:
                raise MeasureError(f"device M{number} has fingers on one side only")
            total = lambda value: sum(abs(get(f"m{tag}_{index}_{value}")) for index in members) / 2  # noqa: E731
            mean = lambda first, second: sum(volts[mos[index][1][first]] - volts[mos[index][1][second]]  # noqa: E731
                                             for index in members) / len(members)
            point = {"gm": total("gm"), "gds": total("gds"), "id": total("id"), "vgs": mean("g", "s"),
                     "vds": mean("d", "s")}
            if abs(point["id"] - currents[tag]) > 0.02 * currents[tag]:
                raise MeasureError(f"M{number} carries {point['id']:.4g} A in copy {tag}, not the tail's "
                                   f"{currents[tag]:.4g} A")
            points[tag, number] = point
    return points


def device_fit(points, currents, thermal):
    """EKV slope, specific current and threshold of each device in the 5 MHz range, and slope and
    threshold of the low range at the same specific current."""
    found = {}
    for number in (1, 2, 3):
        high, low = points["15", number], points["1", number]
        slope, specific = ekv_fit((currents["15"], high["gm"]), (currents["1"], low["gm"]), thermal)
        threshold = (high["vgs"] - ekv_overdrive(currents["15"], slope, specific, thermal)
                     + low["vgs"] - ekv_overdrive(currents["1"], slope, specific, thermal)) / 2
        weak = points["15l", number]
        current = currents["15l"]
        slope_low = ekv_shape(math.sqrt(current / specific)) * current / (weak["gm"] * thermal)
        threshold_low = weak["vgs"] - ekv_overdrive(current, slope_low, specific, thermal)
        found[number] = {"n": slope, "is": specific, "vt": threshold, "n_low": slope_low, "vt_low": threshold_low}
    return found


def temperature_law(temperatures, values, kind):
    """Exponent of a power law in kelvin ("power"), or slope per kelvin ("linear"), by least squares."""
    kelvin = np.asarray(temperatures, dtype=float) + 273.15
    values = np.asarray(values, dtype=float)
    if len(kelvin) < 2 or len(set(kelvin)) != len(kelvin) or not np.all(np.isfinite(values)):
        raise MeasureError(f"a temperature law needs two or more distinct temperatures: {temperatures}, {values}")
    if kind == "power":
        if not np.all(values > 0):
            raise MeasureError(f"a power law in temperature needs positive values: {values}")
        return float(np.polyfit(np.log(kelvin), np.log(values), 1)[0])
    if kind == "linear":
        return float(np.polyfit(kelvin, values, 1)[0])
    raise MeasureError(f"unknown temperature law {kind}")


def fit(folder, header, netlist, temperature, vdd, vdd_logic, report=print):
    """Model card parameters from block simulations at one corner, and the core's f-3dB."""
    folder = Path(folder)
    thermal = BOLTZMANN * (temperature + 273.15) / CHARGE
    mos, mim, wires = read_core(Path(netlist).read_text())
    temperatures = sorted(set(FIT_TEMPERATURES) | {temperature})

    # TAIL IN BOTH RANGES
    tails = {}
    for other in temperatures:
        other_header = header if other == temperature else header_at(folder, header, other)
        tails[other] = tail_currents(folder, other_header, netlist, 1.0, f"fit_tail_{other:+.0f}c")
    (bits, code15), (bits_low, code15_low) = tails[temperature][0], tails[temperature][1]
    report("tail_code15_ua", code15 * 1e6)
    report("tail_code1_ua", bits[0] * 1e6)
    report("tail_code15_low_na", code15_low * 1e9)
    report("tail_code1_low_na", bits_low[0] * 1e9)
    parameters = {"vdd_logic": vdd_logic, "v_smooth": 0.05, "r_park": 1e3, "tnom": temperature,
                  "i_floor": 1e-9, "v_tail": 0.1}
    for bit in range(4):
        parameters[f"i_bit{bit}"] = bits[bit]
    parameters["i_ref"] = code15
    for bit in range(4):
        parameters[f"i_bit{bit}_low"] = bits_low[bit]
    parameters["i_ref_low"] = code15_low
    for low, suffix in ((0, ""), (1, "_low")):
        relative = [tails[other][low][1] / tails[temperature][low][1] for other in temperatures]
        parameters["tail_tc" + suffix] = temperature_law(temperatures, relative, "linear")

    # CORE AT CODES 15 AND 1 OF BOTH RANGES
    currents = {"15": code15, "1": bits[0], "15l": code15_low, "1l": bits_low[0]}
    values = core_points(folder, header, netlist, mos, mim, currents)
    get = lambda name: spice.printed(values, name.lower())  # noqa: E731
    f3db = get("f3db_hz")
    points = device_points(values, mos, currents, vdd)
    devices = {temperature: device_fit(points, currents, thermal)}

    # THE SAME DEVICES AT THE OTHER TEMPERATURES OF THIS PROCESS, AT THIS CORNER'S CURRENTS
    for other in temperatures:
        if other == temperature:
            continue
        other_values = core_points(folder, header_at(folder, header, other), netlist, mos, mim, currents,
                                   analyses=False, name=f"fit_core_{other:+.0f}c")
        other_points = device_points(other_values, mos, currents, vdd)
        devices[other] = device_fit(other_points, currents, BOLTZMANN * (other + 273.15) / CHARGE)

    for number in (1, 2, 3):
        own = devices[temperature][number]
        high, low, weak = points["15", number], points["1", number], points["1l", number]
        for key in ("n", "is", "vt"):
            parameters[f"{key}{number}"] = own[key]
        parameters[f"gds{number}"] = high["gds"]
        parameters[f"gds_exp{number}"] = power_law((bits[0], low["gds"]), (code15, high["gds"]))
        parameters[f"n{number}_low"] = own["n_low"]
        parameters[f"vt{number}_low"] = own["vt_low"]
        parameters[f"gds{number}_low"] = points["15l", number]["gds"]
        parameters[f"gds_exp{number}_low"] = power_law((bits_low[0], weak["gds"]),
                                                       (code15_low, points["15l", number]["gds"]))
        parameters[f"is_texp{number}"] = temperature_law(
            temperatures, [devices[other][number]["is"] for other in temperatures], "power")
        parameters[f"vt_tc{number}"] = temperature_law(
            temperatures, [devices[other][number]["vt"] for other in temperatures], "linear")
        parameters[f"n_texp{number}"] = temperature_law(
            temperatures, [devices[other][number]["n"] for other in temperatures], "power")
        parameters[f"n_low_texp{number}"] = temperature_law(
            temperatures, [devices[other][number]["n_low"] for other in temperatures], "power")
        report(f"gm{number}_code15_us", high["gm"] * 1e6)
        report(f"gm{number}_code1_us", low["gm"] * 1e6)
        report(f"gm{number}_code15_low_us", points["15l", number]["gm"] * 1e6)
        report(f"gds{number}_code15_us", high["gds"] * 1e6)
        report(f"is_texp{number}", parameters[f"is_texp{number}"])
        report(f"vt_tc{number}_mv_per_k", parameters[f"vt_tc{number}"] * 1e3)
    parameters["vds1"] = points["15", 1]["vds"]

    # CAPACITANCES AT CODE 15
    pairs = list(wires)
    for index, (_, nodes) in enumerate(mim):
        pairs.append((nodes[0], nodes[1], get(f"mim_{index}")))
    for index, (_, nodes) in enumerate(mos):
        device = {value: get(f"m15_{index}_{value}") for value in MOS_VALUES}
        pairs += device_capacitances(nodes, device)
    for node in ("xp", "xn", "yp", "yn", "outp", "outn"):
        pairs.append((node, "vdd", get(f"junction_{node}")))
    capacitances = sum_capacitances(pairs)
    parameters.update(capacitances)
    report("c1_pf", capacitances["c_xx"] * 1e12)
    report("c2_pf", capacitances["c_yy"] * 1e12)
    report("c3_pf", capacitances["c_zz"] * 1e12)
    report("c4_pf", capacitances["c_xz"] * 1e12)

    # NOISE
    # M1, M2 and M3 are equal devices at one current, so the followers' gate-referred density stands
    # for all three and the model places it on each. The rest of the core's noise then follows from
    # the ladder, including its rise near f-3dB.
    plot = read_plot(folder / "noise.raw", "noise spectral")
    followers = {f"xcore15.xcore.{name}" for name, nodes in mos if device_number(nodes) == 1}
    density = follower_noise(plot, followers)
    white, flicker = fit_noise(plot.axis(), density, 1e3, f3db)
    parameters["noise_white"] = white
    parameters["noise_flicker"] = flicker
    report("core_f3db_mhz", f3db / 1e6)
    report("noise_white_nv", math.sqrt(white) * 1e9)
    report("noise_corner_khz", flicker / white / 1e3 if white > 0 else math.inf)

    # TAIL NOISE, WITH THE OUTPUTS AT THE CORE'S OUTPUT COMMON MODE OF EACH RANGE
    for low, suffix, tag in ((0, "", "15"), (1, "_low", "15l")):
        output_cm = (get(f"v{tag}_outp") + get(f"v{tag}_outn")) / 2
        white, flicker = tail_noise(folder, header, netlist, output_cm, low)
        parameters["tail_white" + suffix] = white
        parameters["tail_flicker" + suffix] = flicker
        report(f"tail_noise{suffix}_pa", math.sqrt(white) * 1e12)

    # CUBIC TERM FROM TWO AMPLITUDES
    tone = f3db / 10
    period = 1 / tone
    copies = [TONE_COPY.format(tag=k, half=amplitude / 2, minus=-amplitude / 2, tone=tone, current=code15)
              for k, amplitude in enumerate(TONE_AMPLITUDES)]
    saves = " ".join(f"v(outp{k}) v(outn{k})" for k in range(len(TONE_AMPLITUDES)))
    deck = TONE.format(header=header, netlist=netlist, parasitic=PARASITIC, copies="\n".join(copies),
                       saves=saves, step=period / TONE_STEPS, stop=(TONE_SETTLE + TONE_PERIODS + 0.25) * period)
    spice.run(deck, folder, "fit_tone")
    tran = read_plot(folder / "tone.raw", "transient")
    cubics = []
    for k, amplitude in enumerate(TONE_AMPLITUDES):
        first, third = harmonic_phasors(tran.axis(), tran.difference(f"outp{k}", f"outn{k}"), tone,
                                        TONE_SETTLE * period)
        cubics.append(cubic_coefficient(first, third, amplitude))
        report(f"core_hd3_{round(amplitude * 2e3)}mvpp_dbc", 20 * math.log10(abs(third) / abs(first)))
    # HD3 grows as the square of the amplitude only while a3 holds; the larger tone checks that.
    parameters["a3"] = cubics[0]
    report("a3_per_v2", cubics[0])
    report("a3_spread_pct", abs(cubics[1] - cubics[0]) / abs(cubics[0]) * 100)
    return parameters, f3db


# RESPONSE FIGURES

def cutoff_frequency(frequency, gain_db):
    """First frequency where the gain falls 3 dB under its first point, interpolated in log f."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if len(frequency) < 2 or not np.all(np.isfinite(gain_db)):
        raise MeasureError("the gain curve is empty or holds NaN points")
    level = gain_db[0] - 3
    below = np.nonzero(gain_db < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError("the gain never falls 3 dB in the sweep")
    k = below[0]
    fraction = (level - gain_db[k - 1]) / (gain_db[k] - gain_db[k - 1])
    return float(frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** fraction)


def notch_frequency(frequency, gain_db, above):
    """Frequency of the first gain minimum above a frequency, refined by a parabola in log f."""
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    inside = np.nonzero(frequency > above)[0]
    if len(inside) < 3:
        raise MeasureError(f"fewer than 3 sweep points above {above:.4g} Hz")
    minima = [k for k in inside[1:-1] if gain_db[k] < gain_db[k - 1] and gain_db[k] <= gain_db[k + 1]]
    if not minima:
        raise MeasureError("the gain has no minimum inside the sweep (no stopband zero)")
    k = minima[0]
    x = np.log(frequency[k - 1:k + 2])
    y = gain_db[k - 1:k + 2]
    curvature = y[2] - 2 * y[1] + y[0]
    offset = 0.5 * (y[0] - y[2]) / curvature if curvature > 0 else 0.0
    return float(math.exp(x[1] + offset * (x[2] - x[1])))


def gain_at(frequency, gain_db, target):
    """Gain in dB at one frequency, interpolated in log f."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] <= target <= frequency[-1]:
        raise MeasureError(f"{target:.4g} Hz is outside the sweep")
    return float(np.interp(math.log(target), np.log(frequency), gain_db))


def settling_time(time, signal, start, band=0.01):
    """Time after start of the last exit from a band of +-band around the final value."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    final = signal[-1]
    if final == 0 or not np.all(np.isfinite(signal)):
        raise MeasureError("the waveform has no final value to settle to")
    outside = np.nonzero((time >= start) & (np.abs(signal - final) > band * abs(final)))[0]
    if len(outside) == 0:
        return 0.0
    settled = float(time[outside[-1] + 1] - start) if outside[-1] + 1 < len(time) else math.inf
    # The last tenth of the record must be inside the band, or the final value is not final.
    if settled > 0.9 * (time[-1] - start):
        raise MeasureError("the waveform is still moving in the last tenth of the record")
    return settled
