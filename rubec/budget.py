"""Error budget of the RUBEC column on square-law devices."""

import argparse
import dataclasses
import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
GAMMA = 2.0 / 3.0
SLOPE = 1.3  # subthreshold slope factor n of the hv devices


# hv devices, fitted to sqrt(Id) against Vgs between 5 and 40 uA at W/L = 10 um / 1 um, Vds = 1.5 V
@dataclasses.dataclass(frozen=True)
class Process:
    name: str
    temp_c: float
    kp_n: float
    kp_p: float
    vt_n: float
    vt_p: float
    cox: float = 4.1e-3       # F/m^2, from Cgs of a 10 um x 10 um NMOS in saturation
    avt_n: float = 7.0e-9     # V m, the kit's mismatch cards
    avt_p: float = 4.5e-9
    abeta_n: float = 0.5e-8   # m, relative beta mismatch times sqrt(area)
    abeta_p: float = 0.4e-8

    @property
    def kt(self):
        return BOLTZMANN * (self.temp_c + 273.15)


TYPICAL = Process("tt", 27.0, kp_n=78.6e-6, kp_p=27.0e-6, vt_n=0.576, vt_p=0.615)
SLOW_COLD = Process("slow_cold", 0.0, kp_n=82.2e-6, kp_p=28.6e-6, vt_n=0.643, vt_p=0.699)
SLOW_HOT = Process("slow_hot", 85.0, kp_n=59.7e-6, kp_p=20.5e-6, vt_n=0.562, vt_p=0.589)


@dataclasses.dataclass(frozen=True)
class Design:
    ib: float = 5e-6
    iq_ratio: float = 1.5            # IQ / IB, set by three follower units on two shifter units
    beta_follower: float = 4.7e-3    # A/V^2, weak to moderate inversion for a low Rx
    beta_mirror: float = 0.8e-3      # A/V^2, Vov near 0.14 V leaves headroom at IQ + 10 uA
    mirror_area: float = 40e-12      # m^2, for the untrimmed offset
    comparator_area: float = 8e-12
    c_bitline: float = 0.5e-12
    c_node: float = 1.25e-12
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
    reset_pedestal_current: float = 2.5e-9
    flicker_corner: float = 200e3    # Hz, mirror current noise, estimated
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


def transconductance(current, beta, step=1e-9):
    return 2.0 * step / float(overdrive(current + step, beta) - overdrive(current - step, beta))


def overdrive(current, beta, thermal_voltage=0.02585):
    """Vgs - VT for a drain current. Square law in strong inversion, joined to weak inversion
    by I = Is ln^2(1 + exp(Vov / 2 n UT)) with Is = 2 n^2 beta UT^2, which is beta/2 Vov^2 for a large Vov."""
    specific = 2.0 * SLOPE ** 2 * beta * thermal_voltage ** 2
    root = np.sqrt(np.maximum(np.asarray(current, dtype=float), 1e-15) / specific)
    return 2.0 * SLOPE * thermal_voltage * np.log(np.expm1(root))


def beta_min(iq, vdd, vt, cascoded=True):
    """Least beta that fits a gate-source and a saturation voltage in VDD (current input range section, eq. 3)."""
    return (4.0 if cascoded else 1.0) * 8.0 * iq / (vdd - vt) ** 2


def class_ab_split(ix, iq, beta_n, beta_p):
    """Follower currents (Ip into MP4, In out of MN3) for a current ix into X. The translinear loop holds
    Vgs3(In) + Vsg4(Ip) = Vgs3(Iq) + Vsg4(Iq) with Ip - In = ix, which in strong inversion is
    sqrt(Ip) + sqrt(In) = 2 sqrt(Iq), class B beyond |ix| = 4 Iq."""
    ix = np.asarray(ix, dtype=float)
    loop = overdrive(iq, beta_n) + overdrive(iq, beta_p)
    low, high = np.maximum(-ix, 0.0), np.maximum(-ix, 0.0) + 4.0 * iq + np.abs(ix)
    for _ in range(80):
        i_n = 0.5 * (low + high)
        excess = overdrive(i_n, beta_n) + overdrive(i_n + ix, beta_p) - loop
        low, high = np.where(excess > 0, low, i_n), np.where(excess > 0, i_n, high)
    i_n = 0.5 * (low + high)
    return i_n + ix, i_n


def end_point_deviation(x, y):
    """Largest distance of y from the straight line through its end points."""
    line = y[0] + (y[-1] - y[0]) * (x - x[0]) / (x[-1] - x[0])
    return float(np.max(np.abs(y - line)))


# the budget
def budget(design=Design(), process=TYPICAL):
    d, p = design, process
    sweep = np.linspace(-d.full_scale_current, d.full_scale_current, 21)
    fs_volts = d.full_scale_volts

    # sizes are chosen at tt, and their beta follows kp at other corners
    beta_follower, beta_mirror = d.beta_follower, d.beta_mirror
    sizes = {
        "MN3 W/L": beta_follower / TYPICAL.kp_n,
        "MP4 W/L": beta_follower / TYPICAL.kp_p,
        "NMOS mirror W/L": beta_mirror / TYPICAL.kp_n,
        "PMOS mirror W/L": beta_mirror / TYPICAL.kp_p,
    }
    sizes["NMOS mirror L um"] = math.sqrt(d.mirror_area / sizes["NMOS mirror W/L"]) * 1e6
    sizes["PMOS mirror L um"] = math.sqrt(d.mirror_area / sizes["PMOS mirror W/L"]) * 1e6
    beta_follower_n = beta_follower * p.kp_n / TYPICAL.kp_n
    beta_follower_p = beta_follower * p.kp_p / TYPICAL.kp_p
    beta_mirror_n = beta_mirror * p.kp_n / TYPICAL.kp_n
    beta_mirror_p = beta_mirror * p.kp_p / TYPICAL.kp_p

    # X node and bandwidth
    gm_follower = transconductance(d.iq, beta_follower_n) + transconductance(d.iq, beta_follower_p)
    r_x = 1.0 / gm_follower
    gm_mirror = 0.5 * (transconductance(d.iq, beta_mirror_n) + transconductance(d.iq, beta_mirror_p))
    c_mirror = 2.0 * (2.0 / 3.0) * p.cox * d.mirror_area + d.c_mirror_drains
    tau_x = d.c_bitline * r_x
    tau_mirror = c_mirror / gm_mirror
    bandwidth = 1.0 / (2.0 * math.pi * (tau_x + tau_mirror))

    i_p, i_n = class_ab_split(sweep, d.iq, beta_follower_n, beta_follower_p)
    x_shift = overdrive(d.iq, beta_follower_n) - overdrive(i_n, beta_follower_n)
    x_pp = float(x_shift.max() - x_shift.min())

    # charge lost when the current steps at the window's start
    lost = (d.c_bitline * x_shift
            + c_mirror * (overdrive(i_p, beta_mirror_n) - overdrive(d.iq, beta_mirror_n))
            + c_mirror * (overdrive(d.iq, beta_mirror_p) - overdrive(i_n, beta_mirror_p)))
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
        return density * d.window / (2.0 * d.c_node ** 2)

    mirror_density = 4.0 * 4.0 * p.kt * GAMMA * gm_mirror
    gm_dac_unit = 2.0 * d.dac_lsb / d.dac_unit_vov
    dac_density = 64 * 4.0 * p.kt * GAMMA * gm_dac_unit
    x_density = 4.0 * p.kt * GAMMA / gm_follower
    x_variance = x_density * (d.c_bitline / d.c_node) ** 2 * 2.0 * bandwidth
    # 1/f: S fc / f under sinc^2, which is flat up to about 1 / (pi T)
    flicker_factor = 2.0 * d.window * d.flicker_corner * math.log(1.0 / (math.pi * d.window * d.flicker_low))
    noise_terms = {
        "mirrors, thermal": windowed(mirror_density),
        "X node into the bitline": x_variance,
        "DAC": windowed(dac_density),
        "reset kT/C": p.kt / d.c_node,
        "mirrors, 1/f": windowed(mirror_density) * flicker_factor,
    }
    noise_rms = math.sqrt(sum(noise_terms.values()))

    # offset before and after trim
    def mirror_sigma(avt, abeta, beta):
        return math.sqrt(2.0) * math.hypot(transconductance(d.iq, beta) / d.iq * avt, abeta) / math.sqrt(d.mirror_area)

    sigma_p = mirror_sigma(p.avt_p, p.abeta_p, beta_mirror_p)
    sigma_n = mirror_sigma(p.avt_n, p.abeta_n, beta_mirror_n)
    dac_unit_sigma = math.hypot(2.0 / d.dac_unit_vov * p.avt_p, p.abeta_p) / math.sqrt(d.dac_unit_area)
    dac_zero_sigma = math.sqrt(64) * dac_unit_sigma * d.dac_lsb
    untrimmed_sigma = math.hypot(d.iq * math.hypot(sigma_p, sigma_n), dac_zero_sigma)
    comparator_sigma = math.sqrt(2.0) * p.avt_n / math.sqrt(d.comparator_area) * 1.15
    volts_to_current = d.c_node / d.trim_window
    trimmed_terms = {
        "residual, half an LSB": d.dac_lsb / 2.0,
        "comparator, 3 sigma": 3.0 * comparator_sigma * volts_to_current,
        "reset pedestal": d.reset_pedestal_current,
        "DAC step 31 to 32, sigma": math.sqrt(63) * dac_unit_sigma * d.dac_lsb,
    }
    trimmed = sum(trimmed_terms.values())

    # headroom with the largest mirror current
    i_max = d.iq + d.full_scale_current
    vdsat_n = float(overdrive(i_max, beta_mirror_n))
    vdsat_p = float(overdrive(i_max, beta_mirror_p))
    x_max = d.vy + x_pp / 2.0
    x_min = d.vy - x_pp / 2.0
    pmos_mirror_input = d.vdd_min - (p.vt_p + vdsat_p)
    nmos_mirror_input = p.vt_n + vdsat_n
    follower_vov_max = float(max(overdrive(i_max, beta_follower_n), overdrive(i_max, beta_follower_p)))
    headroom = {
        "MN3 drain margin": pmos_mirror_input - x_max - follower_vov_max,
        "MP4 drain margin": x_min - nmos_mirror_input - follower_vov_max,
        "Z low limit": 2.0 * vdsat_n,
        "Z high limit": d.vdd_min - 2.0 * vdsat_p,
    }

    power = d.vdd_typical * (2 * d.ib + 2 * d.iq + d.i_local + d.i_bias + d.i_dac + d.i_rest)

    return {
        "process": p.name,
        "sizes": sizes,
        "beta_min_cascoded": beta_min(d.iq, d.vdd_min / 2.0, p.vt_n),
        "beta_follower": beta_follower,
        "beta_mirror": beta_mirror,
        "power_uw": power * 1e6,
        "noise_terms_mv": {name: math.sqrt(value) * 1e3 for name, value in noise_terms.items()},
        "noise_mv": noise_rms * 1e3,
        "untrimmed_sigma_na": untrimmed_sigma * 1e9,
        "trimmed_terms_na": {name: value * 1e9 for name, value in trimmed_terms.items()},
        "trimmed_na": trimmed * 1e9,
        "inl_terms_pct": {name: value * 100 for name, value in inl_terms.items()},
        "inl_pct": inl * 100,
        "lag_pct": lag_fraction * 100,
        "lag_inl_pct": lag_inl * 100,
        "x_pp_mv": x_pp * 1e3,
        "r_x_kohm": r_x * 1e-3,
        "bandwidth_mhz": bandwidth * 1e-6,
        "comparator_sigma_mv": comparator_sigma * 1e3,
        "headroom_v": headroom,
        "dac_range_ua": 31 * d.dac_lsb * 1e6,
    }


def pick_iq_ratio(design=Design(), ratios=(1.0, 1.25, 1.5, 2.0), lag_inl_pct=0.1, noise_mv=0.45, lag_margin=2.0):
    """Least IQ / IB whose amplitude-dependent lag stays within its INL share at every corner,
    while the noise still leaves room for 62 dB. More IQ shortens the lag and adds noise and offset.
    The square-law lag is doubled because step runs of the conveyor at slow_cold with IQ = IB
    lost 0.26 % FS where this budget gives 0.14 %."""
    for ratio in ratios:
        chosen = dataclasses.replace(design, iq_ratio=ratio)
        results = [budget(chosen, process) for process in (TYPICAL, SLOW_COLD, SLOW_HOT)]
        if all(result["lag_inl_pct"] * lag_margin <= lag_inl_pct and result["noise_mv"] <= noise_mv for result in results):
            return ratio
    raise ValueError("no IQ / IB ratio meets the lag and noise shares")


def table(result):
    rows = [
        ("Quiescent power", f"{result['power_uw']:.0f} uW", "<= 230 uW"),
        ("End-of-window noise", f"{result['noise_mv']:.2f} mV", "<= 0.6 mV"),
        ("Untrimmed offset sigma", f"{result['untrimmed_sigma_na']:.0f} nA", "reported (<= 100 nA stretch)"),
        ("Trimmed offset", f"{result['trimmed_na']:.0f} nA", "<= 50 nA"),
        ("INL", f"{result['inl_pct']:.2f} % FS", "<= 0.5 % FS"),
        ("Lag in the window", f"{result['lag_pct']:.1f} %", "inside 20 % FS with gain and offset"),
        ("X movement", f"{result['x_pp_mv']:.0f} mV p-p", "<= 200 mV"),
        ("Bandwidth", f"{result['bandwidth_mhz']:.0f} MHz", ">= 10 MHz"),
        ("Comparator sigma", f"{result['comparator_sigma_mv']:.1f} mV", "<= 5 mV"),
    ]
    lines = [f"Budget at {result['process']}", f"{'Quantity':26s} {'Budget':18s} Specification"]
    lines += [f"{name:26s} {value:18s} {limit}" for name, value, limit in rows]
    for group in ("noise_terms_mv", "trimmed_terms_na", "inl_terms_pct", "headroom_v", "sizes"):
        lines.append(f"  {group}: " + ", ".join(f"{name} {value:.3g}" for name, value in result[group].items()))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", choices=["tt", "slow_cold", "slow_hot", "all"], default="all")
    args = parser.parse_args(argv)
    processes = {"tt": TYPICAL, "slow_cold": SLOW_COLD, "slow_hot": SLOW_HOT}
    chosen = processes.values() if args.corner == "all" else [processes[args.corner]]
    print(f"IQ / IB picked: {pick_iq_ratio()}")
    print("\n\n".join(table(budget(process=process)) for process in chosen))


if __name__ == "__main__":
    main()
