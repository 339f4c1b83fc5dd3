import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0
THETA = 0.9         # 1/V, series resistance and mobility term of eq. 3.20

# Equation numbers are those of the thesis on geometric programming, "Application of
# geometric programming to the design of a low-noise amplifier and a radio-frequency
# signal mixer integrated in CMOS technology": sections 2.3.1 (input and gain),
# 2.3.2 (noise of the stage), 3.2.1 (gain of the merged cell) and 3.2.2 (its noise).


class ModelError(ValueError):
    pass


def _positive(name, value):
    if value is None or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} = {value!r} is not a positive number")
    return value


def _finite(name, value):
    if value is None or not np.all(np.isfinite(value)):
        raise ModelError(f"{name} = {value!r} is not a finite number")
    return value


# input network

@dataclass
class InputNetwork:
    """The source, Lg, C1, R_A and Ls around M1, and M1's Ct and gm.

    ct is the capacitance that the gate node sees to the source and to AC ground
    in the gm block's own AC run (Cgs plus Cadd plus the overlaps and wiring).
    """
    rs: float
    lg: float
    r_lg: float
    c1: float
    r_c1: float
    ra: float
    ct: float
    ls: float
    r_ls: float
    rg: float = 0.0

    def __post_init__(self):
        for name in ("rs", "lg", "r_lg", "c1", "ra", "ct", "ls", "r_ls"):
            _positive(name, getattr(self, name))
        for name in ("r_c1", "rg"):
            _finite(name, getattr(self, name))

    def source_branch(self, omega):
        """Series impedance from the open-circuit source to the gate node."""
        return self.rs + self.r_lg + self.r_c1 + self.rg + 1j * omega * self.lg + 1 / (1j * omega * self.c1)

    def degeneration(self, omega):
        return self.r_ls + 1j * omega * self.ls

    def loop(self, omega):
        """A and B of v_source = A v_gs + B i_d, from the two nodes G1 and RF_LS.

        Without R_A this is eq. 2.4's loop, A = 1 + (Z_s + Z_Lg + Z_Ls) / Z_Ct and
        B = Z_Ls. A negative frequency gives the conjugates.
        """
        if omega == 0:
            raise ModelError("the loop has no finite A at DC, where C1 blocks the source")
        w = abs(omega)
        y_s = 1 / self.source_branch(w)
        y_a = 1 / self.ra
        y_t = 1j * w * self.ct
        y_l = 1 / self.degeneration(w)
        det = (y_s + y_a + y_t) * (y_t + y_l) - y_t ** 2
        a, b = det / (y_s * y_l), (y_s + y_a) / (y_s * y_l)
        return (a, b) if omega > 0 else (np.conj(a), np.conj(b))


def zin_eq_2_1(omega, gm, ct, lg, r_lg, ls, r_ls, rg=0.0):
    """Input impedance of the inductively degenerated stage, eq. 2.1."""
    z_lg = r_lg + 1j * omega * lg
    z_ls = r_ls + 1j * omega * ls
    z_ct = 1 / (1j * omega * ct)
    return z_lg + rg + z_ls + z_ct + gm * z_ls * z_ct


def transconductance_eq_2_4(network, gm, omega):
    """G_M1 = i_o1 / v_in against the source's open-circuit voltage, eq. 2.4."""
    a, b = network.loop(omega)
    return gm / (a + b * gm)


def current_division_eq_2_8(g_switch, y_tail):
    """Share of M1's current that the switches carry, eq. 2.8.

    g_switch is gm + gmb (+ gds) of the conducting switches, y_tail the rest of
    the admittance at their common source (1/Z_Cp + 1/Z_Cgs2, M1's gds).
    """
    return g_switch / (g_switch + y_tail)


def commutation_gain(g_p, g_n, y_tail=0.0, periods=1):
    """i_IF / i_s of the pair from its conductances, sampled evenly over whole LO periods.

    The current that M1 delivers divides between the switches as eq. 2.8 does at
    each time point, and the IF current is the difference. Its fundamental at the
    LO frequency, halved, is the commutation gain (2/pi for ideal switches).
    """
    g_p = np.asarray(g_p, dtype=float)
    g_n = np.asarray(g_n, dtype=float)
    if g_p.shape != g_n.shape or g_p.ndim != 1 or g_p.size < 8 * periods:
        raise ModelError("the switch conductances need equal arrays of at least 8 points a period")
    _finite("g_p", g_p)
    _finite("g_n", g_n)
    split = (g_p - g_n) / (g_p + g_n + y_tail)
    phase = 2 * np.pi * periods * np.arange(split.size) / split.size
    return abs(np.mean(split * np.exp(-1j * phase)))


def conversion_gain_eq_3_2(g_m1, g_pair, z_load):
    """G_v = G_M1 G_Par R_L, eq. 3.2, against the source's open-circuit voltage."""
    return abs(g_m1) * g_pair * abs(z_load)


def conversion_gain_eq_3_3(gm, rl, omega, ct, rs, r_lgs, rg, ls):
    """|G_v| with ideal switches (2/pi), eq. 3.3, against the open-circuit voltage."""
    return 2 * gm * rl / (math.pi * omega * ct * (rs + r_lgs + rg + gm * ls / ct))


def incident_gain(open_circuit_gain):
    """The benches refer gain to the incident voltage, half the open-circuit one."""
    return 2 * open_circuit_gain


def db20(x):
    return 20 * math.log10(_positive("gain", x))


def db10(x):
    return 10 * math.log10(_positive("ratio", x))


# switching pair

def v_lo_min_eq_3_20(i_b, k3, theta=THETA):
    """Least LO amplitude for full commutation, eq. 3.20."""
    _positive("i_b", i_b)
    _positive("k3", k3)
    a = theta * i_b / (2 * k3)
    return a + math.sqrt(a ** 2 + i_b / k3)


def mean_transconductance_eq_3_8(i_b, lo_amplitude, f_lo):
    """Mean of G(t) for a sine LO, eq. 3.8 with lambda = 2 pi A_LO / T_LO."""
    period = 1 / f_lo
    slope = 2 * math.pi * lo_amplitude / period
    return 4 * i_b / (period * slope)


def pair_transconductance_eq_3_6(g_p, g_n):
    """G(t) = 2 g_p g_n / (g_p + g_n), eq. 3.6, at each time point."""
    g_p = np.asarray(g_p, dtype=float)
    g_n = np.asarray(g_n, dtype=float)
    total = g_p + g_n
    return np.where(total > 0, 2 * g_p * g_n / np.where(total > 0, total, 1), 0.0)


def pair_output_conductance(g_p, gds_p, g_n, gds_n, g_tail):
    """Conductance per side that the switches put across the IF, at each time point.

    g is gm + gmb of a switch with its gate at AC ground, g_tail M1's output
    conductance at TAIL. A differential IF voltage drives current through both
    switches only while both conduct; a lone switch sits on M1's high impedance.
    """
    g_p, gds_p, g_n, gds_n = (np.asarray(x, dtype=float) for x in (g_p, gds_p, g_n, gds_n))
    v_tail = (gds_p - gds_n) / 2 / (gds_p + gds_n + g_p + g_n + g_tail)
    i_p = gds_p * (0.5 - v_tail) - g_p * v_tail
    i_n = gds_n * (-0.5 - v_tail) - g_n * v_tail
    return i_p - i_n


# noise

def thermal_gamma(drain_psd, gds0, temp_k):
    """gamma of eq. 2.12 and 2.16 from a simulated drain noise density."""
    return drain_psd / (4 * BOLTZMANN * temp_k * _positive("gds0", gds0))


def f_m1_eq_2_20(omega, cgs, gm, gds0, ct, rs, r_lgs, rg, l_gs, gamma, delta, temp_ratio=1.0):
    """Noise factor of M1 with its gate noise, Cadd and the inductor losses, eq. 2.20."""
    alpha = gm / gds0
    p = ct / cgs
    r_t = rs + r_lgs + rg
    ratio = (r_t / rs) ** 2
    spread = delta / (5 * gamma)
    bracket = (p ** 2 / alpha * ratio
               + (r_t ** 2 + (omega * l_gs) ** 2) / rs ** 2 * alpha * spread
               - 0.79 * p * ratio * math.sqrt(spread))
    return 1 + temp_ratio * omega ** 2 * cgs ** 2 * rs * gamma / gm * bracket


def f_r_eq_2_33(r_lgs, rg, rs, temp_ratio=1.0):
    """Noise factor of the inductor and gate resistances, eq. 2.33."""
    return 1 + temp_ratio * (r_lgs + rg) / rs


def gate_shunt_noise_factor(ra, source_branch, rs, temp_ratio=1.0):
    """Extra noise factor of R_A, a noise current at the gate node.

    A current i at the gate moves v_gs as a source voltage of i (Z_s + Z_Lg + Z_C1)
    would, whatever the degeneration, so it adds 4kT/R_A |that|^2 / (4kT0 Rs).
    """
    return temp_ratio * abs(source_branch) ** 2 / (ra * rs)


def switch_noise_eq_3_7(mean_g, gamma, temp_k):
    """Differential output current density of the pair's channels, eq. 3.7 and 3.9."""
    return 8 * BOLTZMANN * temp_k * gamma * mean_g


def differential_psd(psd_p, psd_n, coherence):
    """Density of v_p - v_n from the two densities and their coherence.

    Equal densities in opposite phase (coherence -1) give twice the power of
    uncorrelated ones, and in phase (coherence +1) none.
    """
    _finite("coherence", coherence)
    if abs(coherence) > 1:
        raise ModelError(f"coherence {coherence!r} lies outside -1 to 1")
    for name, value in (("psd_p", psd_p), ("psd_n", psd_n)):
        if value is None or not math.isfinite(value) or value < 0:
            raise ModelError(f"{name} = {value!r} is not a density")
    return psd_p + psd_n - 2 * coherence * math.sqrt(psd_p * psd_n)


def f_dsb_eq_3_16(f_m1, f_r, f_extra, if_psd, gain_oc, rs=RS):
    """DSB noise factor of the cell, eq. 3.16.

    f_extra holds the front end's other terms (R_A). if_psd is the differential
    IF density in V^2/Hz of every source that adds at the IF (pair, load, switch
    gates), and gain_oc the conversion gain against the open-circuit voltage at
    that IF. The source's noise reaches the IF from both sidebands, so the IF
    terms are referred to twice 4 k T0 Rs |G|^2. The thesis writes them against
    one sideband, which is the SSB referral and counts them twice.
    """
    _positive("gain_oc", gain_oc)
    _finite("if_psd", if_psd)
    source = 2 * 4 * BOLTZMANN * T0 * rs * gain_oc ** 2
    return f_m1 + (f_r - 1) + f_extra + if_psd / source


# linearity

@dataclass
class Nonlinearity:
    """Drain current of M1 as g1 v + g2 v^2 + g3 v^3 about its operating point."""
    g1: float
    g2: float
    g3: float


def commutated_coefficient(split, coefficient, periods=1):
    """A coefficient of M1 that moves with the LO, as the commutation weights it.

    The RF current at each time point goes to the IF through the pair's split, so
    the IF sees the LO-frequency component of split x coefficient; divided by that
    of the split alone, it is the constant coefficient that gives the same IF.
    """
    split = np.asarray(split, dtype=float)
    coefficient = np.asarray(coefficient, dtype=float)
    if split.shape != coefficient.shape or split.size < 8 * periods:
        raise ModelError("the split and the coefficient need equal arrays of at least 8 points a period")
    phase = np.exp(-2j * np.pi * periods * np.arange(split.size) / split.size)
    weight = np.mean(split * phase)
    if abs(weight) == 0:
        raise ModelError("the split has no LO-frequency component")
    return float(np.real(np.mean(split * coefficient * phase) / weight))


def volterra_kernels(network, device, w1, w2, w3):
    """Drain current kernels I1(w1) and I3(w1, w2, w3) of the degenerated stage.

    v_source = A v + B i(v), with i = g1 v + g2 v^2 + g3 v^3. The second-order
    term returns through the degeneration at the sum and difference frequencies.
    """
    g1, g2, g3 = device.g1, device.g2, device.g3

    def h1(w):
        a, b = network.loop(w)
        return 1 / (a + b * g1)

    def h2(wa, wb):
        _, b = network.loop(wa + wb)
        return -b * g2 * h1(wa) * h1(wb) * h1(wa + wb)

    h1s = [h1(w) for w in (w1, w2, w3)]
    cross = (h1s[0] * h2(w2, w3) + h1s[1] * h2(w1, w3) + h1s[2] * h2(w1, w2)) / 3
    total = w1 + w2 + w3
    a, _ = network.loop(total)
    i3 = (g3 * h1s[0] * h1s[1] * h1s[2] + 2 * g2 * cross) * a * h1(total)
    return g1 * h1(w1), i3


def iip3_source_amplitude(network, device, omega, delta_omega):
    """Open-circuit source amplitude of each tone at the third-order intercept.

    Two tones at omega and omega + delta_omega; the product at 2 w1 - w2.
    """
    w1, w2 = omega, omega + delta_omega
    i1, i3 = volterra_kernels(network, device, w1, w1, -w2)
    if i3 == 0:
        return math.inf
    return math.sqrt(4 / 3 * abs(i1 / i3))


def compression_intercept(amplitude, gain_change_db):
    """Third-order intercept amplitude from the gain change of one tone of this amplitude.

    With y = c1 x + c3 x^3 one tone of amplitude A sees c1 (1 + 3 c3 A^2 / (4 c1)),
    about 8.69 x 3 c3 A^2 / (4 c1) dB, and the intercept is A_IP3^2 = 4/3 |c1/c3|.
    """
    _positive("amplitude", amplitude)
    _finite("gain_change_db", gain_change_db)
    if gain_change_db == 0:
        return math.inf
    return amplitude * math.sqrt(20 / math.log(10) / abs(gain_change_db))


def cubic_response(amplitudes, responses):
    """c1, kappa and mu of a stage driven by one tone, from its response at several amplitudes.

    With y = c1 x + c3 x^3 + c5 x^5 a tone of amplitude A gives the fundamental
    c1 A (1 + kappa A^2 + mu A^4), where kappa = 3/4 c3/c1 and mu = 5/8 c5/c1.
    A least-squares fit of response / A against A^2 and A^4 keeps the fifth order
    out of kappa. The responses are phasors (complex), so kappa carries the phase
    of the third-order term against the fundamental.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    responses = np.asarray(responses, dtype=complex)
    if amplitudes.ndim != 1 or amplitudes.size < 3 or amplitudes.shape != responses.shape:
        raise ModelError("the fit needs a response at each of three or more amplitudes")
    _finite("amplitudes", amplitudes)
    _finite("responses", responses)
    if np.any(amplitudes <= 0) or np.unique(amplitudes).size != amplitudes.size:
        raise ModelError("the amplitudes must be positive and all different")
    if np.any(responses == 0):
        raise ModelError("a response is zero")
    squares = amplitudes ** 2
    basis = np.column_stack([np.ones_like(squares), squares, squares ** 2]).astype(complex)
    (c1, b, d), *_ = np.linalg.lstsq(basis, responses / amplitudes, rcond=None)
    return c1, b / c1, d / c1


def cascade_intercept(i1, i3, kappa):
    """Open-circuit source amplitude at the intercept of M1 followed by the pair.

    i1 and i3 are M1's kernels (the fundamental current a volt of source, and the
    third-order current whose product is 3/4 i3 A^3), kappa the pair's
    third-order term against its input current (cubic_response). Both products
    are taken against the same fundamental and added with their phases.
    """
    _finite("i1", i1)
    _finite("i3", i3)
    _finite("kappa", kappa)
    if i1 == 0:
        raise ModelError("M1 has no fundamental")
    total = 0.75 * i3 / i1 + kappa * abs(i1) ** 2
    if total == 0:
        return math.inf
    return 1 / math.sqrt(abs(total))


def dbm_of_open_circuit_amplitude(amplitude, rs=RS):
    """Incident (available) power of a source of this open-circuit peak amplitude."""
    return 10 * math.log10(amplitude ** 2 / (8 * rs) / 1e-3)
