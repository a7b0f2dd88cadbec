"""Error budget of the RUBEC column on square-law devices."""

import argparse
import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
GAMMA = 2.0 / 3.0
SLOPE = 1.3  # subthreshold slope factor n of the hv devices

# The mirrors sit in moderate inversion, where PSP's channel and induced gate noise together come to
# about 0.9 of 4kT gm in the noise bench, not the long-channel 2/3.
MIRROR_GAMMA = 0.9


# hv devices, fitted to sqrt(Id) against Vgs between 5 and 40 uA at W/L = 10 um / 1 um, Vds = 1.5 V
@dataclasses.dataclass(frozen=True)
class Process:
    name: str
    temp_c: float
    kp_n: float
    kp_p: float
    vt_n: float
    vt_p: float
    bias_scale: float = 1.0   # IB at the corner over its 5 uA design value, from the dc bench
    # IQ over iq_ratio IB in the dc bench. The followers' drains follow VDD and the shifters' do not,
    # so drain-induced barrier lowering moves IQ / IB from 1.3 at slow_cold to 1.6 at ff, 85 C, 3.6 V.
    loop_scale: float = 1.0
    cap_scale: float = 1.0    # MIM at the corner's cap card over typical, from the noise bench's node copy
    cox: float = 4.1e-3       # F/m^2, from Cgs of a 10 um x 10 um NMOS in saturation
    avt_n: float = 7.0e-9     # V m, the kit's mismatch cards
    avt_p: float = 4.5e-9
    abeta_n: float = 0.5e-8   # m, relative beta mismatch times sqrt(area)
    abeta_p: float = 0.4e-8
    kf_n: float = 2e-24       # V^2 F, 1/f gate voltage K / (Cox W L f), from the mirrors in the noise bench at tt
    kf_p: float = 1e-24

    @property
    def kt(self):
        return BOLTZMANN * (self.temp_c + 273.15)

    @property
    def thermal_voltage(self):
        return self.kt / CHARGE


TYPICAL = Process("tt", 27.0, kp_n=78.6e-6, kp_p=27.0e-6, vt_n=0.576, vt_p=0.615,
                  bias_scale=1.01, loop_scale=0.95)
SLOW_COLD = Process("slow_cold", 0.0, kp_n=82.2e-6, kp_p=28.6e-6, vt_n=0.643, vt_p=0.699,
                    bias_scale=0.83, loop_scale=0.85, cap_scale=1.1)
SLOW_HOT = Process("slow_hot", 85.0, kp_n=59.7e-6, kp_p=20.5e-6, vt_n=0.562, vt_p=0.589,
                   bias_scale=0.99, loop_scale=0.91, cap_scale=1.1)
# ff, 85 C, 3.6 V with bcs passives, where IQ and the noise are largest and the node smallest
FAST_HOT = Process("ff_hot_3v6", 85.0, kp_n=65.3e-6, kp_p=22.6e-6, vt_n=0.472, vt_p=0.489,
                   bias_scale=1.33, loop_scale=1.05, cap_scale=0.9)


@dataclasses.dataclass(frozen=True)
class Design:
    ib: float = 5e-6
    iq_ratio: float = 1.5            # IQ / IB, set by three follower units on two shifter units
    beta_follower: float = 4.7e-3    # A/V^2, weak to moderate inversion for a low Rx
    beta_mirror: float = 0.45e-3     # A/V^2, set by pick_mirror_beta
    mirror_area: float = 40e-12      # m^2, for the untrimmed offset
    beta_cascode_n: float = 1.57e-3  # 20 um / 1 um
    beta_cascode_p: float = 1.94e-3  # 36 um / 0.5 um
    beta_vbn: float = 6.74e-6        # cascode bias diodes at IB / 4, 0.6 um / 7 um and 1 um / 4 um,
    beta_vbp: float = 6.75e-6        # set by pick_cascode_bias
    comparator_area: float = 8e-12
    c_bitline: float = 0.5e-12
    c_node: float = 1.25e-12
    c_copy: float = 1.184e-12        # MIM and ADC capacitor at tt, the node copy that the noise bench divides by
    c_mirror_drains: float = 30e-15  # drains and wiring on each mirror's input node, estimated
    window: float = 100e-9
    trim_window: float = 2e-6
    full_scale_current: float = 10e-6
    r_bitline: float = 10e6
    vdd_typical: float = 3.3
    vdd_min: float = 3.0
    vy: float = 1.5
    dac_lsb: float = 25e-9
    dac_unit_vov: float = 0.4
    dac_unit_area: float = 4e-12
    comparator_reference: float = 20e-3  # below VREF, half an LSB over the trim window
    # Changes from 0 to 85 C, from the drift bench at tt. The offset, IQ gm/Id dVth, barely moves
    # because IQ rises as gm/Id falls; the loop current rises by 20 %, and the DAC's own mirrors,
    # whose reference fingers are as wide as their input's, hold their ratio within 0.2 %.
    offset_rise: float = -0.03
    loop_rise: float = 0.20
    dac_chain_rise: float = -0.002
    dac_reference_flat: bool = True     # IB2 through rhigh over rppd rather than a copy of the loop
    reset_pedestal_current: float = 2.5e-9
    flicker_low: float = 1e3         # Hz, the slowest drift after a trim that the budget counts
    i_bias: float = 10e-6            # both beta-multiplier branches
    i_local: float = 7.5e-6          # IB mirror and cascode biases in the conveyor
    i_dac: float = 2.6e-6
    i_rest: float = 1e-6

    @property
    def iq(self):
        return self.iq_ratio * self.ib

    @property
    def full_scale_volts(self):
        return self.full_scale_current * self.window / self.c_node


# square law
def beta_for(current, vov):
    return 2.0 * current / vov ** 2


def transconductance(current, beta, thermal_voltage=0.02585, step=1e-9):
    rise = overdrive(current + step, beta, thermal_voltage) - overdrive(current - step, beta, thermal_voltage)
    return 2.0 * step / float(rise)


def overdrive(current, beta, thermal_voltage=0.02585):
    """Vgs - VT for a drain current. Square law in strong inversion, joined to weak inversion
    by I = Is ln^2(1 + exp(Vov / 2 n UT)) with Is = 2 n^2 beta UT^2, which is beta/2 Vov^2 for a large Vov."""
    specific = 2.0 * SLOPE ** 2 * beta * thermal_voltage ** 2
    root = np.sqrt(np.maximum(np.asarray(current, dtype=float), 1e-15) / specific)
    return 2.0 * SLOPE * thermal_voltage * np.log(np.expm1(root))


def saturation_voltage(current, beta, thermal_voltage=0.02585):
    """Vdsat, the overdrive in strong inversion and about 4 UT in weak inversion."""
    return max(float(overdrive(current, beta, thermal_voltage)), 4.0 * thermal_voltage)


def mirror_drain(bias_current, beta_bias, current, beta_cascode, thermal_voltage=0.02585):
    """Drain voltage of a low-voltage-cascoded mirror device, from the bias diode's overdrive less the cascode's.
    It is divided by n because the cascode's threshold rises with its source by about (n - 1) times that voltage."""
    bias = overdrive(bias_current, beta_bias, thermal_voltage)
    return float(bias - overdrive(current, beta_cascode, thermal_voltage)) / SLOPE


def beta_min(iq, vdd, vt, cascoded=True):
    """Least beta that fits a gate-source and a saturation voltage in VDD (current input range section, eq. 3)."""
    return (4.0 if cascoded else 1.0) * 8.0 * iq / (vdd - vt) ** 2


def class_ab_split(ix, iq, beta_n, beta_p, thermal_voltage=0.02585):
    """Follower currents (Ip into MP4, In out of MN3) for a current ix into X. The translinear loop holds
    Vgs3(In) + Vsg4(Ip) = Vgs3(Iq) + Vsg4(Iq) with Ip - In = ix, which in strong inversion is
    sqrt(Ip) + sqrt(In) = 2 sqrt(Iq), class B beyond |ix| = 4 Iq."""
    ix = np.asarray(ix, dtype=float)
    loop = overdrive(iq, beta_n, thermal_voltage) + overdrive(iq, beta_p, thermal_voltage)
    low, high = np.maximum(-ix, 0.0), np.maximum(-ix, 0.0) + 4.0 * iq + np.abs(ix)
    for _ in range(80):
        i_n = 0.5 * (low + high)
        excess = overdrive(i_n, beta_n, thermal_voltage) + overdrive(i_n + ix, beta_p, thermal_voltage) - loop
        low, high = np.where(excess > 0, low, i_n), np.where(excess > 0, i_n, high)
    i_n = 0.5 * (low + high)
    return i_n + ix, i_n


def end_point_residuals(x, y):
    """Distance of each y from the straight line through its end points."""
    return y - (y[0] + (y[-1] - y[0]) * (x - x[0]) / (x[-1] - x[0]))


def end_point_deviation(x, y):
    """Largest distance of y from the straight line through its end points."""
    return float(np.max(np.abs(end_point_residuals(x, y))))


# the budget
def budget(design=Design(), process=TYPICAL):
    d, p = design, process
    sweep = np.linspace(-d.full_scale_current, d.full_scale_current, 21)
    fs_volts = d.full_scale_volts
    ut = p.thermal_voltage
    iq = d.iq * p.bias_scale * p.loop_scale
    c_copy = d.c_copy * p.cap_scale

    # sizes are chosen at tt, and their beta follows kp at other corners
    beta_follower, beta_mirror = d.beta_follower, d.beta_mirror
    sizes = {
        "MN3 W/L": beta_follower / TYPICAL.kp_n,
        "MP4 W/L": beta_follower / TYPICAL.kp_p,
        "NMOS mirror W/L": beta_mirror / TYPICAL.kp_n,
        "PMOS mirror W/L": beta_mirror / TYPICAL.kp_p,
        "vbn diode W/L": d.beta_vbn / TYPICAL.kp_n,
        "vbp diode W/L": d.beta_vbp / TYPICAL.kp_p,
    }
    sizes["NMOS mirror L um"] = math.sqrt(d.mirror_area / sizes["NMOS mirror W/L"]) * 1e6
    sizes["PMOS mirror L um"] = math.sqrt(d.mirror_area / sizes["PMOS mirror W/L"]) * 1e6
    n_scale, p_scale = p.kp_n / TYPICAL.kp_n, p.kp_p / TYPICAL.kp_p
    beta_follower_n = beta_follower * n_scale
    beta_follower_p = beta_follower * p_scale
    beta_mirror_n = beta_mirror * n_scale
    beta_mirror_p = beta_mirror * p_scale

    # X node and bandwidth
    gm_follower = transconductance(iq, beta_follower_n, ut) + transconductance(iq, beta_follower_p, ut)
    r_x = 1.0 / gm_follower
    gm_mirror_n = transconductance(iq, beta_mirror_n, ut)
    gm_mirror_p = transconductance(iq, beta_mirror_p, ut)
    gm_mirror = 0.5 * (gm_mirror_n + gm_mirror_p)
    c_mirror = 2.0 * (2.0 / 3.0) * p.cox * d.mirror_area + d.c_mirror_drains
    tau_x = d.c_bitline * r_x
    tau_mirror = c_mirror / gm_mirror
    bandwidth = 1.0 / (2.0 * math.pi * (tau_x + tau_mirror))

    i_p, i_n = class_ab_split(sweep, iq, beta_follower_n, beta_follower_p, ut)
    x_shift = overdrive(iq, beta_follower_n, ut) - overdrive(i_n, beta_follower_n, ut)
    x_pp = float(x_shift.max() - x_shift.min())

    # charge lost when the current steps at the window's start
    lost = (d.c_bitline * x_shift
            + c_mirror * (overdrive(i_p, beta_mirror_n, ut) - overdrive(iq, beta_mirror_n, ut))
            + c_mirror * (overdrive(iq, beta_mirror_p, ut) - overdrive(i_n, beta_mirror_p, ut)))
    lag_fraction = (tau_x + tau_mirror) / d.window
    lag_inl = end_point_deviation(sweep, lost / d.c_node) / fs_volts

    # INL terms, % FS
    mirror_mismatch_systematic = 0.01
    bow = mirror_mismatch_systematic / 2.0 * (i_p + i_n)
    inl_terms = {
        "N/P mirror gain difference": end_point_deviation(sweep, bow * d.window / d.c_node) / fs_volts,
        "output resistance": 0.001,
        "X node into the bitline resistance": end_point_deviation(sweep, x_shift / d.r_bitline * d.window / d.c_node) / fs_volts,
        "lag that changes with amplitude": lag_inl,
    }
    inl = sum(inl_terms.values())

    # noise at the end of the window: a white current density S gives S T / (2 C^2)
    def windowed(density):
        return density * d.window / (2.0 * c_copy ** 2)

    mirror_density = 2.0 * 4.0 * p.kt * MIRROR_GAMMA * (gm_mirror_n + gm_mirror_p)
    gm_dac_unit = 2.0 * d.dac_lsb / d.dac_unit_vov
    dac_density = 64 * 4.0 * p.kt * GAMMA * gm_dac_unit
    x_density = 4.0 * p.kt * GAMMA / gm_follower
    x_variance = x_density * (d.c_bitline / c_copy) ** 2 * 2.0 * bandwidth
    # 1/f: S1 / f under sinc^2, which is flat up to about 1 / (pi T)
    flicker_power = 2.0 * (gm_mirror_n ** 2 * p.kf_n + gm_mirror_p ** 2 * p.kf_p) / (p.cox * d.mirror_area)
    flicker_variance = flicker_power * math.log(1.0 / (math.pi * d.window * d.flicker_low)) * (d.window / c_copy) ** 2
    noise_terms = {
        "mirrors, thermal": windowed(mirror_density),
        "X node into the bitline": x_variance,
        "DAC": windowed(dac_density),
        "reset kT/C": p.kt / c_copy,
        "mirrors, 1/f": flicker_variance,
    }
    noise_rms = math.sqrt(sum(noise_terms.values()))

    # offset before and after trim
    def mirror_sigma(avt, abeta, gm):
        return math.sqrt(2.0) * math.hypot(gm / iq * avt, abeta) / math.sqrt(d.mirror_area)

    sigma_p = mirror_sigma(p.avt_p, p.abeta_p, gm_mirror_p)
    sigma_n = mirror_sigma(p.avt_n, p.abeta_n, gm_mirror_n)
    dac_unit_sigma = math.hypot(2.0 / d.dac_unit_vov * p.avt_p, p.abeta_p) / math.sqrt(d.dac_unit_area)
    dac_zero_sigma = math.sqrt(64) * dac_unit_sigma * d.dac_lsb
    untrimmed_sigma = math.hypot(iq * math.hypot(sigma_p, sigma_n), dac_zero_sigma)
    comparator_sigma = math.sqrt(2.0) * p.avt_n / math.sqrt(d.comparator_area) * 1.15
    volts_to_current = d.c_node / d.trim_window
    trimmed_terms = {
        "residual, half an LSB": d.dac_lsb / 2.0,
        "comparator, 3 sigma": 3.0 * comparator_sigma * volts_to_current,
        "reset pedestal": d.reset_pedestal_current,
        "DAC step 31 to 32, sigma": math.sqrt(63) * dac_unit_sigma * d.dac_lsb,
    }
    trimmed = sum(trimmed_terms.values())

    # one trim, then 0 to 85 C: the code's correction, about the untrimmed offset, moves with the DAC
    # step while the offset that it cancels moves with IQ gm/Id
    reference_rise = 0.0 if d.dac_reference_flat else d.loop_rise
    dac_rise = (1.0 + reference_rise) * (1.0 + d.dac_chain_rise) - 1.0
    drift_terms = {
        "residual, half an LSB": d.dac_lsb / 2.0,
        "step against offset, 3 sigma": 3.0 * untrimmed_sigma * abs(dac_rise - d.offset_rise),
    }
    drift = sum(drift_terms.values())

    # headroom with the largest mirror current
    i_max = iq + d.full_scale_current
    vdsat_n = float(overdrive(i_max, beta_mirror_n, ut))
    vdsat_p = float(overdrive(i_max, beta_mirror_p, ut))
    x_max = d.vy + x_pp / 2.0
    x_min = d.vy - x_pp / 2.0
    pmos_mirror_input = d.vdd_min - (p.vt_p + vdsat_p)
    nmos_mirror_input = p.vt_n + vdsat_n
    follower_vov_max = float(max(overdrive(i_max, beta_follower_n, ut), overdrive(i_max, beta_follower_p, ut)))
    headroom = {
        "MN3 drain margin": pmos_mirror_input - x_max - follower_vov_max,
        "MP4 drain margin": x_min - nmos_mirror_input - follower_vov_max,
        "Z low limit": 2.0 * vdsat_n,
        "Z high limit": d.vdd_min - 2.0 * vdsat_p,
    }

    # low-voltage cascodes: each mirror device saturated at IQ + 10 uA, each input cascode saturated at rest
    i_cascode_bias = d.ib * p.bias_scale / 4.0
    for name, beta_m, beta_c, beta_b, vt in (
            ("NMOS", beta_mirror_n, d.beta_cascode_n * n_scale, d.beta_vbn * n_scale, p.vt_n),
            ("PMOS", beta_mirror_p, d.beta_cascode_p * p_scale, d.beta_vbp * p_scale, p.vt_p)):
        drain_full = mirror_drain(i_cascode_bias, beta_b, i_max, beta_c, ut)
        drain_rest = mirror_drain(i_cascode_bias, beta_b, iq, beta_c, ut)
        headroom[f"{name} mirror drain margin"] = drain_full - saturation_voltage(i_max, beta_m, ut)
        headroom[f"{name} input cascode margin"] = (vt + float(overdrive(iq, beta_m, ut)) - drain_rest
                                                    - saturation_voltage(iq, beta_c, ut))

    power = d.vdd_typical * (2 * d.ib + 2 * d.iq + d.i_local + d.i_bias + d.i_dac + d.i_rest)

    return {
        "process": p.name,
        "sizes": sizes,
        "iq_ua": iq * 1e6,
        "beta_min_cascoded": beta_min(iq, d.vdd_min / 2.0, p.vt_n),
        "beta_follower": beta_follower,
        "beta_mirror": beta_mirror,
        "gm_per_id_mirror": gm_mirror / iq,
        "power_uw": power * 1e6,
        "noise_terms_mv": {name: math.sqrt(value) * 1e3 for name, value in noise_terms.items()},
        "noise_mv": noise_rms * 1e3,
        "untrimmed_sigma_na": untrimmed_sigma * 1e9,
        "trimmed_terms_na": {name: value * 1e9 for name, value in trimmed_terms.items()},
        "trimmed_na": trimmed * 1e9,
        "drift_terms_na": {name: value * 1e9 for name, value in drift_terms.items()},
        "drift_na": drift * 1e9,
        "inl_terms_pct": {name: value * 100 for name, value in inl_terms.items()},
        "inl_pct": inl * 100,
        "lag_pct": lag_fraction * 100,
        "lag_inl_pct": lag_inl * 100,
        "x_pp_mv": x_pp * 1e3,
        "r_x_kohm": r_x * 1e-3,
        "bandwidth_mhz": bandwidth * 1e-6,
        "comparator_sigma_mv": comparator_sigma * 1e3,
        "headroom_v": headroom,
        # code 32 sits half a step above zero, which leaves 31.5 steps each side
        "dac_range_ua": 31.5 * d.dac_lsb * 1e6,
    }


def pick_iq_ratio(design=Design(), ratios=(1.0, 1.25, 1.5, 2.0), inl_pct=0.45, noise_mv=0.45):
    """Least IQ / IB whose INL stays within inl_pct at every corner, while the noise still leaves room
    for 62 dB. More IQ shortens the lag that changes with amplitude and adds noise and offset.
    With each corner's own IQ the lag term lands within 0.03 % FS of the step runs of the conveyor
    (0.26 % FS at slow_cold with IQ = IB, 0.11 % FS there and 0.06 % FS at tt with IQ = 1.5 IB),
    so it is taken as it is."""
    for ratio in ratios:
        chosen = dataclasses.replace(design, iq_ratio=ratio)
        results = [budget(chosen, process) for process in (TYPICAL, SLOW_COLD, SLOW_HOT)]
        if all(result["inl_pct"] <= inl_pct and result["noise_mv"] <= noise_mv for result in results):
            return ratio
    raise ValueError("no IQ / IB ratio meets the INL and noise shares")


MIRROR_BETAS = tuple(round(k * 0.05e-3, 8) for k in range(16, 5, -1))
DIODE_LENGTHS_UM = tuple(k * 0.5 for k in range(4, 25))


def cascode_margins(design, name):
    """The mirror device at IQ + 10 uA at slow_cold and the input cascode at rest at ff_hot_3v6."""
    return (budget(design, SLOW_COLD)["headroom_v"][f"{name} mirror drain margin"],
            budget(design, FAST_HOT)["headroom_v"][f"{name} input cascode margin"])


def pick_cascode_bias(design=Design(), lengths_um=DIODE_LENGTHS_UM, width_n_um=0.6, width_p_um=1.0):
    """Cascode bias diode lengths that leave the most margin on the worse of the two sides. A higher bias gives
    the mirror device more drain voltage and takes it from the input cascode, whose threshold is lowest fast and hot."""
    picked = {}
    for name, field, width, kp in (("NMOS", "beta_vbn", width_n_um, TYPICAL.kp_n), ("PMOS", "beta_vbp", width_p_um, TYPICAL.kp_p)):
        def worse_side(length):
            return min(cascode_margins(dataclasses.replace(design, **{field: kp * width / length}), name))
        picked[field] = kp * width / max(lengths_um, key=worse_side)
    return picked


def pick_mirror_beta(design=Design(), betas=MIRROR_BETAS, noise_mv=0.55, margin_v=0.05):
    """Largest mirror beta at the same gate area whose noise at ff_hot_3v6 stays within noise_mv, with the cascode
    bias picked again for it and both cascode margins at margin_v or more. Less beta means less gm and less noise,
    more beta keeps headroom and a short lag."""
    for beta in sorted(betas, reverse=True):
        trial = dataclasses.replace(design, beta_mirror=beta)
        trial = dataclasses.replace(trial, **pick_cascode_bias(trial))
        margins = cascode_margins(trial, "NMOS") + cascode_margins(trial, "PMOS")
        if budget(trial, FAST_HOT)["noise_mv"] <= noise_mv and min(margins) >= margin_v:
            return beta
    raise ValueError("no mirror beta meets the noise share with the cascodes saturated")


def table(result):
    rows = [
        ("Quiescent power", f"{result['power_uw']:.0f} uW", "<= 230 uW"),
        ("End-of-window noise", f"{result['noise_mv']:.2f} mV", "<= 0.6 mV"),
        ("Untrimmed offset sigma", f"{result['untrimmed_sigma_na']:.0f} nA", "reported (<= 100 nA stretch)"),
        ("Trimmed offset", f"{result['trimmed_na']:.0f} nA", "<= 50 nA"),
        ("Offset, 0 to 85 C", f"{result['drift_na']:.0f} nA", "<= 50 nA (own row)"),
        ("INL", f"{result['inl_pct']:.2f} % FS", "<= 0.5 % FS"),
        ("Lag in the window", f"{result['lag_pct']:.1f} %", "inside 20 % FS with gain and offset"),
        ("X movement", f"{result['x_pp_mv']:.0f} mV p-p", "<= 200 mV"),
        ("Bandwidth", f"{result['bandwidth_mhz']:.0f} MHz", ">= 10 MHz"),
        ("Comparator sigma", f"{result['comparator_sigma_mv']:.1f} mV", "<= 5 mV"),
    ]
    lines = [f"Budget at {result['process']}", f"{'Quantity':26s} {'Budget':18s} Specification"]
    lines += [f"{name:26s} {value:18s} {limit}" for name, value, limit in rows]
    for group in ("noise_terms_mv", "trimmed_terms_na", "drift_terms_na", "inl_terms_pct", "headroom_v", "sizes"):
        lines.append(f"  {group}: " + ", ".join(f"{name} {value:.3g}" for name, value in result[group].items()))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    processes = {process.name: process for process in (TYPICAL, SLOW_COLD, SLOW_HOT, FAST_HOT)}
    parser.add_argument("--corner", choices=[*processes, "all"], default="all")
    args = parser.parse_args(argv)
    chosen = processes.values() if args.corner == "all" else [processes[args.corner]]
    print(f"IQ / IB picked: {pick_iq_ratio()}")
    print(f"Mirror beta picked: {pick_mirror_beta() * 1e3:.2f} mA/V^2")
    bias = pick_cascode_bias()
    print(f"Cascode bias diodes picked: vbn W/L {bias['beta_vbn'] / TYPICAL.kp_n:.3f}, vbp W/L {bias['beta_vbp'] / TYPICAL.kp_p:.3f}")
    print("\n\n".join(table(budget(process=process)) for process in chosen))


if __name__ == "__main__":
    main()
