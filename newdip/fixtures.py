"""Fixture decks of the stage model and their figures."""

from dataclasses import dataclass

import numpy as np

from .levels import CONVERSION_NS, FIRST_START_NS, STAGE_LSB
from .records import RecordError
from .simulate import read_columns, read_prints, run_ngspice

CYCLE_NS = 5.0
EDGE_NS = 0.05

# Amplifier fixture: forced code and remainder of each conversion, in stage LSB
AMPLIFIER_SETTLING = ((16, 0.25), (16, -0.25), (16, 0.25))
AMPLIFIER_MEASURED = ((3, -1.5), (9, -0.75), (14, 0.0), (22, 0.75))
AMPLIFIER_LONG = (28, 1.5)
LONG_AMPLIFY_NS = 150.0
AMPLIFY_NS = 50.0


def edge(start, cycle, falling=False):
    """Time of R_cycle, or F_cycle when falling, in a conversion starting at start."""
    return start + cycle * CYCLE_NS + (CYCLE_NS / 2 if falling else 0.0)


def pulse_windows(windows):
    """PWL corners, as shares of vdd, of a signal high in each (start, stop) window."""
    points = [(0.0, 0)]
    for start, stop in windows:
        points += [(start, 0), (start + EDGE_NS, 1), (stop, 1), (stop + EDGE_NS, 0)]
    return points


def logic_source(name, node, points):
    corners = " ".join(f"{time:.3f}n {{{level}*vdd}}" for time, level in points)
    return f"v{name} {node} 0 pwl({corners})"


@dataclass
class ForcedConversion:
    code: int
    remainder_lsb: float
    amplify_ns: float = AMPLIFY_NS

    @property
    def vin(self):
        return (self.code - 15.5 + self.remainder_lsb) * STAGE_LSB


def amplifier_conversions():
    settling = [ForcedConversion(c, x) for c, x in AMPLIFIER_SETTLING]
    measured = [ForcedConversion(c, x) for c, x in AMPLIFIER_MEASURED]
    long = ForcedConversion(*AMPLIFIER_LONG, amplify_ns=LONG_AMPLIFY_NS)
    return settling + measured + [long]


def forced_sources(conversions):
    """PWL sources of the forced-code fixture: phases, DAC bits and input levels.

    Every conversion follows the phase plan. A conversion with a longer amplification
    keeps amp, en and term high and the reset open for that much longer, and must be
    the last one.
    """
    starts = [FIRST_START_NS + k * CONVERSION_NS for k in range(len(conversions))]
    stretch = [c.amplify_ns - AMPLIFY_NS for c in conversions]
    if any(extra for extra in stretch[:-1]):
        raise ValueError("only the last conversion may amplify longer")
    lines = ["* Forced-code fixture sources, written by newdip/fixtures.py"]

    # Place the phases of every conversion
    phases = {
        "sample": [(s, edge(s, 3)) for s in starts],
        "en": [(edge(s, 3, True), edge(s, 19, True) + x) for s, x in zip(starts, stretch)],
        "term": [(edge(s, 8, True), edge(s, 19, True) + x) for s, x in zip(starts, stretch)],
        "amp": [(edge(s, 9), edge(s, 19, True) + x) for s, x in zip(starts, stretch)],
        "hold": [(edge(s, 19), edge(s, 29)) for s in starts],
    }
    for name, windows in phases.items():
        lines.append(logic_source(name, name, pulse_windows(windows)))

    # Hold the amplifier in reset outside amplification
    reset = [(0.0, 1)]
    for s, x in zip(starts, stretch):
        reset += [(edge(s, 8, True), 1), (edge(s, 8, True) + EDGE_NS, 0),
                  (edge(s, 19, True) + x, 0), (edge(s, 19, True) + x + EDGE_NS, 1)]
    lines.append(logic_source("amp_rst", "amp_rst", reset))

    # Drive code 16 from F_3 and the forced code from F_8
    # A set bit pulls dacp low and dacn high, as the logic does.
    for bit in range(1, 6):
        weight = 1 << (5 - bit)
        points = [(0.0, 1)]
        for s, conversion in zip(starts, conversions):
            trial = 1 if bit == 1 else 0
            final = 1 if conversion.code & weight else 0
            for time, value in ((edge(s, 3, True), trial), (edge(s, 8, True), final)):
                points += [(time, points[-1][1]), (time + EDGE_NS, 1 - value)]
        lines.append(logic_source(f"dacp{bit}", f"dacp{bit}", points))
        lines.append(logic_source(f"dacn{bit}", f"dacn{bit}", [(t, 1 - v) for t, v in points]))

    # Apply each level 50 ns into the conversion before its own
    for side, sign in (("p", 1.0), ("n", -1.0)):
        points = [(0.0, sign * conversions[0].vin / 2)]
        for k in range(1, len(conversions)):
            change = starts[k - 1] + 50.0
            points += [(change, points[-1][1]), (change + 1.0, sign * conversions[k].vin / 2)]
        corners = " ".join(f"{time:.3f}n {{vcm{volts:+.8f}}}" for time, volts in points)
        lines.append(f"vin_{side}_source vin_{side}_source 0 pwl({corners})")
    stop = starts[-1] + 20 * CYCLE_NS + stretch[-1]
    return "\n".join(lines) + "\n", starts, stop


AMPLIFIER_DECK = """
.include "$ROOT/benches/backend.inc"
.include "$ROOT/benches/sources.inc"
.include "amplifier_sources.inc"

* Input levels through 50 ohm, power-down off
rinp vin_p_source vinp 50
rinn vin_n_source vinn 50
vpd pd 0 0

* Sampling network, comparator input, amplifier and bias
* The preamp and the latch load the top plates as in the stage, with the latch in reset.
xboot vinp vinn botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6
+ topp topn vcm sample vdd 0 newdip_bootstrap
xcdac botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6 topp topn
+ dacp1 dacp2 dacp3 dacp4 dacp5 dacn1 dacn2 dacn3 dacn4 dacn5 term en vrefp vrefn 0 newdip_cdac
xpreamp topn topp prep pren vbp pd vdd 0 newdip_preamp
xlatch prep pren 0 compp compn vdd 0 newdip_strongarm
xresamp topp topn resp resn amp amp_rst vcm vbn vbp pd vdd 0 newdip_resamp
xbias pd vbn vbp vdd 0 newdip_bias
xbackend resp resn hold vcm heldp heldn topbp topbn vdd_backend 0 bench_backend

.save v(resp) v(resn) v(topp) v(topn) v(xbackend.track)
* Start from power-on with every node at zero, as the stage bench does
.tran 100p {stop}n 0 {step}n uic

.control
set xtrtol=7
run
let amplifier_out = v(resp) - v(resn)
let top_plates = v(topp) - v(topn)
wrdata amplifier_wave.txt amplifier_out top_plates v(xbackend.track)
echo "amplifier fixture: wrote the waveforms"
.endc
.end
"""


def run_amplifier(folder, head, step_ns=1.0):
    """Run the forced-code amplifier fixture and return its figures and CPU seconds."""
    conversions = amplifier_conversions()
    sources, starts, stop = forced_sources(conversions)
    (folder / "amplifier_sources.inc").write_text(sources)
    text = head + AMPLIFIER_DECK.replace("{stop}", f"{stop:.3f}").replace("{step}", f"{step_ns:g}")
    cpu = run_ngspice(folder, "amplifier", text, outputs=("amplifier_wave.txt",))
    figures = amplifier_figures(folder / "amplifier_wave.txt", conversions, starts)
    return figures, cpu


def held_value(time, values, track, start, vdd_half):
    """Value 20 ps after the back-end's track signal falls, as the stage bench takes it."""
    window = time > (start + 90e-9)
    falling = np.flatnonzero(window[1:] & (track[:-1] >= vdd_half) & (track[1:] < vdd_half))
    if falling.size == 0:
        raise RecordError(f"the back-end never holds in the conversion from {start * 1e9:.1f} ns")
    k = falling[0]
    crossing = time[k] + (vdd_half - track[k]) * (time[k + 1] - time[k]) / (track[k + 1] - track[k])
    return float(np.interp(crossing + 20e-12, time, values))


def first_order_tau(time, values, start, final, span=(0.01, 0.3)):
    """Time constant of the output's approach to its final value, from a log-linear fit.

    Only points whose remaining error lies within span of the whole step are used, which
    leaves out the slewing start and the simulator's error floor. The window must end
    before the back-end's hold, whose kick disturbs the output.
    """
    after = time >= start
    remaining = (final - values[after]) / (final - values[after][0])
    usable = (remaining > span[0]) & (remaining < span[1])
    if np.count_nonzero(usable) < 3:
        raise RecordError("too few points to fit the settling time constant")
    slope, _ = np.polyfit(time[after][usable], np.log(remaining[usable]), 1)
    if slope >= 0:
        raise RecordError("the amplifier output does not settle")
    return -1.0 / slope


def amplifier_figures(path, conversions, starts):
    """Gain, offset, settling and top-plate attenuation from the fixture waveforms."""
    time, (output, top, track) = read_columns(path, 3)
    half = 0.5 * float(np.max(track))
    starts_s = [s * 1e-9 for s in starts]
    measured = range(len(AMPLIFIER_SETTLING), len(conversions))

    # Fit the held residues against the forced remainders
    remainder = np.array([conversions[k].remainder_lsb * STAGE_LSB for k in measured])
    held = np.array([held_value(time, output, track, starts_s[k], half) for k in measured])
    (gain, offset), *_ = np.linalg.lstsq(np.column_stack([remainder, np.ones_like(remainder)]),
                                         held, rcond=None)
    fit_rms = float(np.sqrt(np.mean((held - gain * remainder - offset) ** 2)))

    # Take the top plates just before the summing-node switches close
    tops = np.array([np.interp(edge(starts[k], 9) * 1e-9 - 0.25e-9, time, top) for k in measured])
    attenuation = -np.polyfit(remainder, tops, 1)[0]

    # Follow the long amplification to its end
    long = conversions[-1]
    amp_start = edge(starts[-1], 9) * 1e-9
    at_50 = float(np.interp(amp_start + AMPLIFY_NS * 1e-9, time, output))
    final = float(np.interp(amp_start + (long.amplify_ns - 2.0) * 1e-9, time, output))
    window = (time >= amp_start) & (time <= amp_start + (AMPLIFY_NS - 2.0) * 1e-9)
    tau = first_order_tau(time[window], output[window], amp_start, final)
    settled_fraction = (at_50 - offset) / (final - offset)
    return {
        "held": held,
        "remainder": remainder,
        "gain_50ns": float(gain),
        "output_offset_v": float(offset),
        "fit_rms_v": fit_rms,
        "attenuation": float(attenuation),
        "tau_s": float(tau),
        "long_gain": float((final - offset) / (long.remainder_lsb * STAGE_LSB)),
        "long_settled_fraction": float(settled_fraction),
    }


# Sampler fixture: a short coherent record of held samples
# 8 cycles in 17 samples put the tone at 4.71 MHz, within 4% of the model's 2007/4096 of
# fs, and put harmonics 2 to 7 each in a bin of its own, clear of the tone and of DC.
HELD_SAMPLES = 17
HELD_CYCLES = 8
HELD_SETTLING = 2
HELD_ORDERS = range(2, 8)

# CDAC at code 16 and the top plates' load, as in the sampler bench
SAMPLER_LOAD = """xcdac botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6 topp topn
+ vss vdd vdd vdd vdd vdd vss vss vss vss vss en vrefp vrefn vss newdip_cdac
xpreampp topp vss cparasitic c=20f
xpreampn topn vss cparasitic c=20f
xsummingp topp vss cparasitic c=15f
xsummingn topn vss cparasitic c=15f
"""

SAMPLER_DECK = """
* Supplies and references, from power-on
vdd vdd 0 pwl(0 0 2n {vdd})
vss vss 0 0
vrefpsource refpsource 0 {vrefp}
rrefp refpsource vrefp 10
crefp vrefp 0 1n
vrefnsource refnsource 0 {vrefn}
rrefn refnsource vrefn 10
crefn vrefn 0 1n
vcmsource cmsource 0 {vcm}
rcm cmsource vcm 10
ccm vcm 0 1n

* Full-scale input, 50 ohm a side
vsignalp signalp 0 sin({vcm} 0.25 {tone}meg 0 0 0)
rsignalp signalp vinp 50
vsignaln signaln 0 sin({vcm} -0.25 {tone}meg 0 0 0)
rsignaln signaln vinn 50

* Phase clocks at 10 MS/s, as in the sampler bench
vsamplesource samplesource 0 pulse(0 {vdd} 0 50p 50p 14.95n 100n)
rsample samplesource sample 50
vensource ensource 0 pulse(0 {vdd} 17.5n 50p 50p 79.95n 100n)
ren ensource en 50

* Switch, CDAC at code 16 and top-plate load, as in the sampler bench
xboot vinp vinn botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6 topp topn vcm sample vdd vss newdip_bootstrap
{sampler_load}.ic v(vrefp)={vrefp} v(vrefn)={vrefn} v(vcm)={vcm}

.control
save topp topn xboot.boost_p xboot.base_p xboot.boost_n xboot.base_n xboot.boost_top xboot.base_top

* Use the sampler bench's tolerance and step
option reltol=1e-4
tran 50p {stop}n 0 250p uic

* Take the boost capacitors' voltages late in the last track phase, for the noise fixture
let late = {late}n
let boost_p = v(xboot.boost_p) - v(xboot.base_p)
let boost_n = v(xboot.boost_n) - v(xboot.base_n)
let boost_top = v(xboot.boost_top) - v(xboot.base_top)
meas tran boost_p_v find boost_p at=$&late
meas tran boost_n_v find boost_n at=$&late
meas tran boost_top_v find boost_top at=$&late

* Write the held difference on the 50 ps print step
linearize topp topn
let held = v(topp) - v(topn)
wrdata held_wave.txt held
.endc
.end
""".replace("{sampler_load}", SAMPLER_LOAD)


def run_sampler(folder, head):
    """Run the held-spectrum fixture; return the harmonics, boost voltages and CPU seconds."""
    count = HELD_SETTLING + HELD_SAMPLES
    stop = (count - 1) * 100.0 + 26.0
    late = (count - 1) * 100.0 + 14.0
    tone = 10.0 * HELD_CYCLES / HELD_SAMPLES
    text = head + (SAMPLER_DECK.replace("{stop}", f"{stop:.1f}").replace("{late}", f"{late:.1f}")
                   .replace("{tone}", f"{tone:.9f}"))
    cpu = run_ngspice(folder, "sampler", text, outputs=("held_wave.txt",))
    time, (held,) = read_columns(folder / "held_wave.txt", 1)
    instants = (np.arange(HELD_SETTLING, count) * 100.0 + 25.0) * 1e-9
    samples = np.interp(instants, time, held)
    prints = read_prints(folder / "sampler.log")
    boosts = {}
    for name in ("boost_p_v", "boost_n_v", "boost_top_v"):
        if name not in prints:
            raise RecordError(f"sampler fixture printed no {name}")
        boosts[name] = prints[name]
    return held_harmonics(samples), samples, boosts, cpu


def held_harmonics(samples, cycles=HELD_CYCLES, orders=HELD_ORDERS):
    """Each harmonic's amplitude over the fundamental's, signed by its phase.

    The phase of harmonic k is taken against k times the fundamental's. Bin k cycles
    modulo the record's length holds the harmonic's positive-frequency part whether or
    not it aliases, so no bin is conjugated. The sign is that of its in-phase part,
    which is what a memoryless Chebyshev term can carry.
    """
    record = np.asarray(samples, dtype=float)
    size = record.size
    spectrum = np.fft.fft(record - record.mean())
    fundamental = spectrum[cycles]
    if np.abs(fundamental) < 10 * np.max(np.abs(np.delete(spectrum[1:size // 2 + 1], cycles - 1))):
        raise RecordError("the held record's largest tone is not the input")
    harmonics = []
    for order in orders:
        alias = order * cycles % size
        value = spectrum[alias]
        rotated = value * np.exp(-1j * order * np.angle(fundamental))
        relative = np.abs(rotated) / np.abs(fundamental)
        harmonics.append((order, float(relative * np.sign(rotated.real or 1.0))))
    return tuple(harmonics)


# CDAC at code 16 and the top plates' load in track, as in the stage
# The noise charge frozen when the top switches open is kT times every capacitance on the
# top plates, and all of it reaches Cf, so the preamp (with its latch in reset) and the
# amplifier (in reset, behind its open summing-node switches) load them as they do in the
# stage. The held-spectrum fixture keeps SAMPLER_LOAD, whose linear stand-ins leave the
# held voltage proportional to the frozen charge.
SAMPLER_NOISE_LOAD = """xcdac botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6 topp topn
+ vss vdd vdd vdd vdd vdd vss vss vss vss vss en vrefp vrefn vss newdip_cdac
vpd pd 0 0
xbias pd vbn vbp vdd vss newdip_bias
xpreamp topn topp prep pren vbp pd vdd vss newdip_preamp
xlatch prep pren vss compp compn vdd vss newdip_strongarm
xresamp topp topn resp resn vss vdd vcm vbn vbp pd vdd vss newdip_resamp
"""

SAMPLER_NOISE_DECK = """
* Supplies, references and a noiseless differential input
vdd vdd 0 {vdd}
vss vss 0 0
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
vdiff diff 0 dc 0 ac 1
einp vinp vcm diff 0 0.5
einn vinn vcm diff 0 -0.5

* Switch tracking, DAC drivers off
vsample sample 0 {vdd}
ven en 0 0
xboot vinp vinn botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6 switchp switchn vcm sample vdd vss newdip_bootstrap
{sampler_noise_load}
* Hold each boost capacitor at the voltage it has late in a track phase
* A DC operating point cannot charge them, and without these sources the boosted gates float.
vboostp xboot.boost_p xboot.base_p {boost_p}
vboostn xboot.boost_n xboot.base_n {boost_n}
vboosttop xboot.boost_top xboot.base_top {boost_top}

* Sense the top switches' currents and integrate their difference
* Only the top switches reach the top-plate nodes, so the integral is the charge that the
* top plates hold when those switches open, over a capacitor of 1 pF.
vsensep switchp topp 0
vsensen switchn topn 0
fchargep 0 charge vsensep 1
fchargen charge 0 vsensen 1
ccharge charge 0 1p
bcharge charge 0 i = v(charge) * 1e-15

.control
* Leave KLU, which breaks .noise
option sparse
op
ac lin 1 1k 1k
let sampler_noise_gain = mag(v(charge))
print sampler_noise_gain
noise v(charge) vdiff dec 20 1k 100g
setplot noise2
let output_noise_v = onoise_total
print output_noise_v
.endc
.end
""".replace("{sampler_noise_load}", SAMPLER_NOISE_LOAD)


def run_sampler_noise(folder, head, boosts):
    """Sampled kT/C noise, input-referred, from .noise of the switch in track."""
    text = head + SAMPLER_NOISE_DECK
    for name in ("boost_p", "boost_n", "boost_top"):
        text = text.replace("{" + name + "}", f"{boosts[name + '_v']:.6f}")
    cpu = run_ngspice(folder, "sampler_noise", text)
    prints = read_prints(folder / "sampler_noise.log")
    for name in ("output_noise_v", "sampler_noise_gain"):
        if name not in prints or not np.isfinite(prints[name]) or prints[name] <= 0:
            raise RecordError(f"sampler noise fixture gave no usable {name}")
    return prints["output_noise_v"] / prints["sampler_noise_gain"], prints["sampler_noise_gain"], cpu


AMPLIFIER_NOISE_DECK = """
.param tconv=100n ch=100f
* Supplies, references and controls held in amplification
vdd vdd 0 {vdd}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
vamp amp 0 {vdd}
vrst rst 0 0
vpd pd 0 0
ven en 0 {vdd}
vterm term 0 {vdd}
xbias pd vbn vbp vdd 0 newdip_bias

* CDAC at code 16 behind the summing-node switches, preamp and latch in reset, back-end
xcdac botp1 botp2 botp3 botp4 botp5 botp6 botn1 botn2 botn3 botn4 botn5 botn6 topp topn
+ 0 vdd vdd vdd vdd vdd 0 0 0 0 term en vrefp vrefn 0 newdip_cdac
xpreamp topn topp prep pren vbp pd vdd 0 newdip_preamp
xlatch prep pren 0 compp compn vdd 0 newdip_strongarm
xresamp topp topn resp resn amp rst vcm vbn vbp pd vdd 0 newdip_resamp
xbackp resp 0 cap_cmim w=8.1u l=8.1u m=1
xbackn resn 0 cap_cmim w=8.1u l=8.1u m=1

* Close both loops at DC without noise
* Each summing node reaches its output through a 1 Gohm behavioural tie, which sets the
* operating point and, unlike a resistor, adds no noise. With Cf it cuts the loop off
* below 3 kHz, under the 1 kHz to 10 GHz span that is integrated. The CMFB hold
* capacitors' refresh is its average current, as in the loop bench.
btiep xresamp.sump resp i = (v(xresamp.sump) - v(resp)) * 1e-9
btien xresamp.sumn resn i = (v(xresamp.sumn) - v(resn)) * 1e-9
brefreshp resp 0 i = {ch / tconv} * (v(resp) - v(xresamp.vctrl) - v(vcm) + v(vbp))
bholdp xresamp.vctrl 0 i = -{ch / tconv} * (v(resp) - v(xresamp.vctrl) - v(vcm) + v(vbp))
brefreshn resn 0 i = {ch / tconv} * (v(resn) - v(xresamp.vctrl) - v(vcm) + v(vbp))
bholdn xresamp.vctrl 0 i = -{ch / tconv} * (v(resn) - v(xresamp.vctrl) - v(vcm) + v(vbp))
.nodeset v(resp)={vcm} v(resn)={vcm} v(xresamp.sump)={vcm} v(xresamp.sumn)={vcm} v(topp)={vcm} v(topn)={vcm}

* Input of the noise analysis, which drives nothing
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1

.control
* Leave KLU, which breaks .noise
option sparse
op
let output_cm_v = (v(resp) + v(resn)) / 2
print output_cm_v
noise v(resp, resn) vnoise dec 20 1k 10g
setplot noise2
let amplifier_output_noise_v = onoise_total
print amplifier_output_noise_v
.endc
.end
"""


def run_amplifier_noise(folder, head, gain):
    """Amplifier noise, input-referred by the measured gain, from .noise in amplification."""
    cpu = run_ngspice(folder, "amplifier_noise", head + AMPLIFIER_NOISE_DECK)
    prints = read_prints(folder / "amplifier_noise.log")
    noise = prints.get("amplifier_output_noise_v")
    if noise is None or not np.isfinite(noise) or noise <= 0:
        raise RecordError("amplifier noise fixture gave no usable output noise")
    return noise / gain, noise, prints.get("output_cm_v", float("nan")), cpu


COMPARATOR_STROBES = 40
COMPARATOR_DECK = """
* Supplies, bias and a 200 MHz strobe
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
xbias pd vbn vbp vdd vss newdip_bias
vclock clocksource 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)
rclock clocksource clk 50

* Input ramps of 0.1 mV a strobe, up over strobes 12 to 52 and down over 56 to 96
vcommon common 0 {vcm}
vrampp inp_source common pwl(0 0 38.5n 0 40n -1m 61n -1m 261n 1m 281n 1m 481n -1m 500n -1m)
vrampn inn_source common pwl(0 0 38.5n 0 40n 1m 61n 1m 261n -1m 281n -1m 481n 1m 500n 1m)

* Top plates and comparator, as in the comparator bench
rtopp inp_source inp 1k
rtopn inn_source inn 1k
xtopp inp vss cap_cmim w=17.85u l=17.85u m=1
xtopn inn vss cap_cmim w=17.85u l=17.85u m=1
xpreamp inp inn midp midn vbp pd vdd vss newdip_preamp
xlatch midp midn clk outp outn vdd vss newdip_strongarm
.ic v(outp)=0
xloadpp loadp outp vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xloadpn loadp outp vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xloadnp loadn outn vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xloadnn loadn outn vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

.control
* Use the comparator bench's tolerance and integration
option reltol=1e-4 method=trap
save v(inp) v(inn) v(outp)
tran 0.5n 500n
linearize v(inp) v(inn) v(outp)
let differential = v(inp) - v(inn)
let output = v(outp)
wrdata comparator_wave.txt differential output
.endc
.end
"""


def run_comparator(folder, head, vdd):
    """Comparator offset at the preamp input from slow ramps, with no mismatch."""
    from .comparator import ramp_offset

    cpu = run_ngspice(folder, "comparator", head + COMPARATOR_DECK, outputs=("comparator_wave.txt",))
    time, (differential, output) = read_columns(folder / "comparator_wave.txt", 2)

    # Read each decision just before the next strobe
    def ramp(first):
        strobes = 1e-9 + (first + np.arange(COMPARATOR_STROBES + 1)) * 5e-9
        levels = np.interp(strobes, time, differential)
        decisions = (np.interp(strobes + 4.5e-9, time, output) > vdd / 2).astype(int)
        return levels, decisions

    up, down = ramp(12), ramp(56)
    return ramp_offset(up[0], up[1], down[0], down[1]), cpu
