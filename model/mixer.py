# Downconversion mixer model

from dataclasses import dataclass, fields

import numpy as np

# Frequency plan
F_LO2 = 480e6
F_IF = 490e6
F_IF2 = 510e6
F_BB = F_IF - F_LO2

# Bench source and load
R_SOURCE = 100.0
R_BENCH = 10e3
C_BENCH = 2e-12

BOLTZMANN = 1.380649e-23

# Noise folding of white noise over every odd harmonic, against the
# fundamental's two sidebands alone, for the square LO1 and the three-level
# 25 percent LO2 alike
FOLD = np.pi ** 2 / 8


class ModelError(ValueError):
    pass


@dataclass
class Pair:
    """Transconductor: i = gm v + gm3 v^3, differential, from a DC sweep with an ideal tail.

    transfer is the pins' voltage over the source's open-circuit voltage at
    2.41 GHz, so a figure at the pins moves to the source by -20 log |transfer|.
    noise_source and noise_added are the output current's noise density in
    A^2/Hz from the source at 290 K and from the pair and its bias.
    """
    gm: float
    gm3: float
    current: float
    transfer: complex
    c_in: float
    noise_source: float
    noise_added: float


@dataclass
class Mirror:
    """Mirror node per side: i_IF = p(v) + dQ(v)/dt, finger current q(v), N copies of the diode.

    p and q are the (first, second, third) Taylor coefficients of the node's
    and the finger's DC currents against the node's voltage, and charge the
    second and third of the node's charge. y_diff and y_cm are the node's
    admittance per side at freq under differential and common-mode drive,
    and response is the finger's differential current over the IF
    differential current. clip is the diode's DC, which a side's IF current
    must not exceed, and noise the finger's differential noise current
    density at f_IF in A^2/Hz.
    """
    freq: np.ndarray
    y_diff: np.ndarray
    y_cm: np.ndarray
    response: np.ndarray
    p: tuple
    q: tuple
    charge: tuple
    clip: float
    noise: float

    def at(self, values, freq):
        """Complex value at freq, conjugated for a negative frequency."""
        value = (np.interp(abs(freq), self.freq, values.real)
                 + 1j * np.interp(abs(freq), self.freq, values.imag))
        return value if freq >= 0 else np.conj(value)


@dataclass
class Switches:
    """Conversion of the LO1 quad (2/pi ideal) and of the LO2 pairs (sqrt(2)/pi ideal) per sideband.

    quad_im3 is the quad's own IM3 against its IF tones, kappa in
    IM3 = kappa a1^2 conj(a2), for the lower and the upper product.
    switched is the capacitance that the LO2 pairs hand from output to
    output, c_x the finger drain's own, and bend the cubic term k3 of the
    drain's voltage against the on output's, v_fp = k1 v + k2 v^2 + k3 v^3.
    headroom is how far an output can rise above its DC before the finger
    loses 1 dB of current.
    """
    quad: float
    quad_im3: tuple
    lo2: float
    switched: float
    c_x: float
    bend: float
    headroom: float


@dataclass
class Load:
    """Baseband load per output (rsil beside its sink), with the output DC.

    resistance is the small-signal resistance of an rsil and its sink,
    noise the two I loads' noise current density in A^2/Hz, sigma the
    relative sigma of an rsil over mismatch, and current_sigma the sigma of
    the current that a load takes at the output DC, rsil and sink together.
    """
    resistance: float
    noise: float
    sigma: float
    current_sigma: float
    out_dc: float


@dataclass
class Blocks:
    pair: Pair
    mirror: Mirror
    switches: Switches
    load: Load
    temperature: float


def check(blocks):
    """Fail on the first block result that is missing or not a finite number."""
    for block in fields(blocks):
        value = getattr(blocks, block.name)
        if value is None:
            raise ModelError(f"block result missing: {block.name}")
        if block.name == "temperature":
            continue
        for item in fields(value):
            entry = getattr(value, item.name)
            if entry is None:
                raise ModelError(f"block result missing: {block.name}.{item.name}")
            if not np.all(np.isfinite(np.asarray(entry, dtype=complex))):
                raise ModelError(f"block result not a number: {block.name}.{item.name}")


def output_admittance(blocks, f_bb):
    """Admittance that the I + jQ current meets at f_bb (negative for the other sideband).

    Y = 1/R + 1/R_bench + j 2 pi f_bb C_bench + 2 f_LO2 C_X (1 + j)

    The last term is the finger drain, whose charge is handed from output to
    output at every LO2 edge in the order I+, Q-, I-, Q+.
    """
    load = blocks.load
    return 1 / load.resistance + 1 / R_BENCH + 2j * np.pi * f_bb * C_BENCH + switched(blocks)


def switched(blocks):
    return 2 * F_LO2 * blocks.switches.switched * (1 + 1j)


def transfer(blocks, f_if):
    """Finger differential current per pin volt at IF: gm c_quad H(f_IF)."""
    mirror = blocks.mirror
    return blocks.pair.gm * blocks.switches.quad * mirror.at(mirror.response, f_if)


def gain(blocks):
    """High-range voltage gain, pins to differential I output.

    A = gm c_quad H(f_IF) c_LO2 / Y(f_BB)
    """
    return abs(transfer(blocks, F_IF) * blocks.switches.lo2 / output_admittance(blocks, F_BB))


def mirror_im3(mirror, f1, f2):
    """Third-order Volterra kernel of the finger current per side at (f1, f1, -f2).

    The node obeys i = p(v) + dQ(v)/dt, with the linear part taken from the
    AC admittance, so each nonlinear term at frequency f weighs
    p_n + j 2 pi f Q_n. The second-order node voltage at f1 + f2 and f1 - f2
    faces the common-mode admittance, and the finger gives q(v). With q
    proportional to p and no capacitance the kernel is zero, so the mirror's
    own IM3 comes from its roll-off.
    """
    _, p2, p3 = mirror.p
    q1, q2, q3 = mirror.q
    charge2, charge3 = mirror.charge
    fa, fb, fc = f1, f1, -f2
    f3 = fa + fb + fc

    def h1(freq):
        return 1 / mirror.at(mirror.y_diff, freq)

    def h2(fx, fy):
        second = p2 + 2j * np.pi * (fx + fy) * charge2
        return -second * h1(fx) * h1(fy) / mirror.at(mirror.y_cm, fx + fy)

    cubic = h1(fa) * h1(fb) * h1(fc)
    mixed = 2 / 3 * (h1(fa) * h2(fb, fc) + h1(fb) * h2(fa, fc) + h1(fc) * h2(fa, fb))
    node = ((p3 + 2j * np.pi * f3 * charge3) * cubic
            + (p2 + 2j * np.pi * f3 * charge2) * mixed)
    v3 = -node / mirror.at(mirror.y_diff, f3)
    return q1 * v3 + q2 * mixed + q3 * cubic


def im3_terms(blocks, f1, f2):
    """Fundamental and IM3 finger currents per pin volt, with the cubic's 3/4 left out.

    The pair's gm3 and the quad's own term reach the finger through the
    mirror's linear response, and the mirror adds its own kernel on IF
    tones of c_quad gm per volt. A differential kernel is a quarter of the
    side's.
    """
    pair = blocks.pair
    quad = blocks.switches.quad
    mirror = blocks.mirror
    f3 = 2 * f1 - f2
    kappa = blocks.switches.quad_im3[1 if f1 > f2 else 0]
    fundamental = transfer(blocks, f1)
    through = mirror.at(mirror.response, f3)
    from_pair = pair.gm3 * quad * through
    from_quad = 4 / 3 * kappa * (quad * pair.gm) ** 3 * through
    from_mirror = quad * abs(quad) ** 2 * pair.gm ** 3 * mirror_im3(mirror, f1, f2) / 4
    return fundamental, {"pair": from_pair, "quad": from_quad, "mirror": from_mirror}


def amplitude_dbm(amplitude):
    """Available power of the 100 ohm source for a differential open-circuit amplitude."""
    return 10 * np.log10(amplitude ** 2 / (8 * R_SOURCE) / 1e-3)


def branch_im3(blocks, f1, f2):
    """IM3 of I + jQ per pin volt cubed from the output branch, with the cubic's 3/4 left out.

    The drain's charge C_X v_fp(v) is handed from output to output, and its
    cubic part adds 2 f_LO2 C_X (1 + j) k3 (I^3 + j Q^3) / 4 to the current
    that the outputs take, whose product at 2 f1 - f2 is 3/4 z1^2 conj(z2).
    """
    switches = blocks.switches

    def tone(f_if):
        return switches.lo2 * transfer(blocks, f_if) / output_admittance(blocks, f_if - F_LO2)

    cubic = 2 * F_LO2 * switches.c_x * (1 + 1j) * switches.bend / 4
    return -cubic * tone(f1) ** 2 * np.conj(tone(f2))


def iip3(blocks, upper=False, parts=("pair", "quad", "mirror", "branch")):
    """IIP3 in dBm available from the source, from the lower (2 f1 - f2) or upper product.

    A^2 = 4/3 |fundamental| / |IM3| at the output, where the lower product
    lands at -f_BB of I + jQ and meets the load there, as the two-tone bench
    reads it. parts picks the pair's, the quad's, the mirror's and the output
    branch's terms.
    """
    f1, f2 = (F_IF2, F_IF) if upper else (F_IF, F_IF2)
    fundamental, terms = im3_terms(blocks, f1, f2)
    current = sum(value for name, value in terms.items() if name in parts)
    f_tone = f1 - F_LO2
    f_im3 = 2 * f1 - f2 - F_LO2
    if upper:
        f_tone = f_im3
    lo2 = blocks.switches.lo2
    output = abs(lo2 * fundamental / output_admittance(blocks, f_tone))
    product = lo2 * current / output_admittance(blocks, f_im3)
    if "branch" in parts:
        product += branch_im3(blocks, f1, f2) / output_admittance(blocks, f_im3)
    pins = np.sqrt(4 / 3 * output / abs(product))
    return amplitude_dbm(pins / abs(blocks.pair.transfer))


def pins_dbm(blocks, source_dbm):
    """The same power referred to the pins' amplitude, V^2 over 800 ohm."""
    return source_dbm + 20 * np.log10(abs(blocks.pair.transfer))


def clip_dbm(blocks):
    """Single-tone input at which the first stage runs out of current, or an output out of room.

    The least of the input whose IF current per side, c_quad gm A / 2,
    reaches the diode's DC, the one whose RF current per side, gm A / 2,
    reaches the pair's DC, and the one whose I output, 2 dV over the gain,
    lifts an output by the branch's headroom dV.
    """
    pair = blocks.pair
    mirror_limit = 2 * blocks.mirror.clip / (abs(blocks.switches.quad) * pair.gm)
    pair_limit = 2 * pair.current / pair.gm
    output_limit = 2 * blocks.switches.headroom / gain(blocks)
    return amplitude_dbm(min(mirror_limit, pair_limit, output_limit) / abs(pair.transfer))


def noise_figure(blocks):
    """Double-sideband noise figure of the I output, an estimate.

    The source's noise at the two RF sidebands that reach the I output
    (2.41 and 2.39 GHz) is the input. The pair's and the source's white noise
    fold through every odd LO1 harmonic and both LO1 sidebands, the mirror's
    through every odd LO2 harmonic, and the loads add their own. Noise of
    the switches while they commutate is not counted, because ngspice has no
    periodic noise analysis.
    """
    pair = blocks.pair
    mirror = blocks.mirror
    switches = blocks.switches
    through = abs(switches.quad * mirror.at(mirror.response, F_IF) * switches.lo2) ** 2
    source = 2 * pair.noise_source * through
    radio = 2 * 2 * FOLD * (pair.noise_source + pair.noise_added) * through
    intermediate = 2 * FOLD * abs(switches.lo2) ** 2 * mirror.noise
    total = radio + intermediate + blocks.load.noise
    return 10 * np.log10(total / source)


def mismatch(blocks):
    """Offset and I/Q error sigmas from the loads' mismatch, sinks included.

    A load that takes dI more at the output DC moves that output by
    dI / (1/R + 1/R_bench), and the offset of I or Q is the difference of two
    outputs. The I and Q gains follow 1/Y(f_BB), whose sensitivity to ln R is
    1 / (R Y), with the rsil's sigma alone because the sink's own conductance
    is small. Each of I and Q averages two loads, so their difference has
    the sigma of one load.
    """
    load = blocks.load
    offset = np.sqrt(2) * load.current_sigma / (1 / load.resistance + 1 / R_BENCH)
    sensitivity = 1 / (load.resistance * output_admittance(blocks, F_BB))
    return {
        "offset_sigma_mv": offset * 1e3,
        "iq_gain_sigma_db": 20 / np.log(10) * load.sigma * abs(sensitivity.real),
        "iq_phase_sigma_deg": np.degrees(load.sigma * abs(sensitivity.imag)),
    }


def figures(blocks):
    """Every model figure, by name."""
    check(blocks)
    lower = iip3(blocks)
    upper = iip3(blocks, upper=True)
    worst = min(lower, upper)
    result = {
        "gain_db": 20 * np.log10(gain(blocks)),
        "iip3_dbm": worst,
        "iip3_low_dbm": lower,
        "iip3_high_dbm": upper,
        "iip3_pins_dbm": pins_dbm(blocks, worst),
        "iip3_pair_dbm": min(iip3(blocks, parts=("pair",)), iip3(blocks, True, ("pair",))),
        "iip3_quad_dbm": min(iip3(blocks, parts=("quad",)), iip3(blocks, True, ("quad",))),
        "iip3_mirror_dbm": min(iip3(blocks, parts=("mirror",)), iip3(blocks, True, ("mirror",))),
        "iip3_branch_dbm": min(iip3(blocks, parts=("branch",)), iip3(blocks, True, ("branch",))),
        "clip_dbm": clip_dbm(blocks),
        "nf_dsb_db": noise_figure(blocks),
    }
    result.update(mismatch(blocks))
    return result
