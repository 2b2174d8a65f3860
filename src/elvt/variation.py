import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from elvt import decks, device, fit, pool
from elvt.engine import EngineError, Session

SAMPLES = 200
SEED = 1
# the 95% interval of a mean over 200 samples
INTERVAL_Z = 1.96
# the proof point's preconditions, in half-widths of the interval, all in the unit of the mean
TERM_HALF_WIDTHS = 1.5
BIAS_HALF_WIDTHS = 0.3
# a drawn length stays this many sigma inside its bin, and every drawn sample must lie inside it too
BIN_SIGMAS = 3.0
SIGMAS_NM = tuple(step / 2 for step in range(2, 41))


class VariationError(Exception):
    pass


def ileak_w(current: float, sigma: float, lam: float) -> float:
    """The within-die mean of an off current whose log falls as -L/lambda, under Gaussian drawn length
    ("Effect of MOSFET Threshold Voltage Variation on High-Performance Circuits", section 4.1.2).

    sigma and lambda share one unit, so the term is the same in nm or um."""
    return current * math.exp(sigma ** 2 / (2 * lam ** 2))


def curved_mean(current: float, sigma: float, lam: float, curvature: float) -> float:
    """The mean of I0 e^(b x + c x^2) over x ~ N(0, sigma^2), with b = -1/lambda; sigma and lambda in um and c in
    1/um^2."""
    spread = 1 - 2 * curvature * sigma ** 2
    if spread <= 0:
        raise VariationError(f"the curvature {curvature:g} /um^2 at sigma {sigma:g} um leaves no finite mean")
    return current * math.exp(sigma ** 2 / (2 * lam ** 2 * spread)) / math.sqrt(spread)


def half_width(s: float, samples: int = SAMPLES) -> float:
    """The 95% interval's half-width of a log-normal mean over samples, as a share of that mean."""
    return INTERVAL_Z * math.sqrt(math.exp(s ** 2) - 1) / math.sqrt(samples)


def draws(samples: int = SAMPLES, seed: int = SEED) -> np.ndarray:
    return np.random.default_rng(seed).standard_normal(samples)


@dataclass(frozen=True)
class Point:
    device: str
    length: float  # um
    sigma: float  # um
    lam: float  # um, signed as the fit gives it
    curvature: float  # 1/um^2
    low: float  # the bin that holds every drawn length
    high: float

    @property
    def s(self) -> float:
        return self.sigma / abs(self.lam)

    def means(self) -> tuple[float, float]:
        """The thesis's mean and the curved one, as multiples of I0, the first from s alone."""
        return math.exp(self.s ** 2 / 2), curved_mean(1.0, self.sigma, self.lam, self.curvature)

    def term(self) -> float:
        """The variation term as a share of the predicted mean, 1 - I0 / mean."""
        return 1 - 1 / self.means()[1]

    def bias(self) -> float:
        """How far the thesis's mean falls from the curved one, as a share of the curved one."""
        thesis, curved = self.means()
        return abs(1 - thesis / curved)

    def decided(self) -> bool:
        width = half_width(self.s)
        return self.term() >= TERM_HALF_WIDTHS * width and self.bias() <= BIAS_HALF_WIDTHS * width


def candidates(fitted: dict, noise: np.ndarray) -> list[Point]:
    """Every (L0, sigma) of a fit at W = 1 um with a local lambda whose drawn lengths all stay inside one bin."""
    found = []
    ranges = sorted({(entry["lmin"], entry["lmax"]) for entry in fitted["bins"]
                     if entry["wmin"] < device.WIDTH <= entry["wmax"]})
    for entry in fitted["geometries"]:
        figures, size = entry["quantities"], entry["geometry"]
        if "lambda_nm" not in figures or not fit.alike(entry, device.STRESS_NONE, width=device.WIDTH):
            continue
        for sigma_nm in SIGMAS_NM:
            sigma = sigma_nm / 1000
            length = size["length"]
            lengths = length + sigma * noise
            holding = [(low, high) for low, high in ranges if low <= length - BIN_SIGMAS * sigma
                       and length + BIN_SIGMAS * sigma <= high and low < lengths.min() and lengths.max() < high]
            if not holding or 1 - 2 * figures["curvature_per_um2"] * sigma ** 2 <= 0:
                continue
            found.append(Point(fitted["device"], length, sigma, figures["lambda_nm"] / 1000,
                               figures["curvature_per_um2"], *holding[0]))
    return found


def choose(fits: dict, noise: np.ndarray) -> tuple[Point, bool]:
    """The proof point from the fits alone: of the points that meet both preconditions, the one whose term stands
    most half-widths clear; where none does, the best undecided one, to be reported."""
    every = [point for fitted in fits.values() for point in candidates(fitted, noise)]
    if not every:
        raise VariationError("no fit holds a length with a local lambda whose drawn lengths stay inside a bin")

    def margin(point: Point) -> float:
        width = half_width(point.s)
        return min(point.term() / width - TERM_HALF_WIDTHS, BIAS_HALF_WIDTHS - point.bias() / width)

    decided = [point for point in every if point.decided()]
    pool_of = decided or every
    return max(pool_of, key=margin), bool(decided)


# the Monte Carlo

def sample_job(task, folder: Path):
    """One drawn length in a deck of its own: the channel current at Vgs = 0, Vds = Vdd and Vsb = 0."""
    number, name, length, models, temperature, vdd = task
    flavour = device.read_device(name, models.splitlines())
    setting = decks.Setting(models, None, temperature, vdd)
    deck = device.deck(flavour, setting).replace(f"length={flavour.minimum_length(device.WIDTH)}",
                                                 f"length={length!r}")
    session = Session(deck, Path(folder) / f"sample_{number}")
    point = session.run({}, "op", ["vsource#branch", flavour.save("ibs")])
    if point.failed:
        raise EngineError(f"sample {number} of {name} at L = {length:.6g} um: {point.message}")
    return flavour.sense * float(point.vectors["vsource#branch"][0]) - float(point.vectors[flavour.save("ibs")][0])


@dataclass(frozen=True)
class Interval:
    mean: float
    low: float
    high: float

    def holds(self, value: float) -> bool:
        return self.low <= value <= self.high


def interval(values) -> Interval:
    values = np.asarray(values, float)
    if len(values) < 2 or not np.isfinite(values).all():
        raise VariationError("the Monte Carlo needs two finite samples or more")
    mean = float(values.mean())
    width = INTERVAL_Z * float(values.std(ddof=1)) / math.sqrt(len(values))
    return Interval(mean, mean - width, mean + width)


def proof(fits: dict, models: str, temperature: float, vdd: float, folder: Path, workers: int | None) -> list[str]:
    """The device proof of the mean: the point chosen from the fits, 200 drawn lengths, and the report."""
    noise = draws()
    point, decided = choose(fits, noise)
    thesis, curved = point.means()
    fitted = fits[point.device]
    nominal = fit.off_current(fitted, device.WIDTH, point.length, 0.0, fitted["vdd"], 0.0)
    width = half_width(point.s)
    lines = [f"proof point: {point.device} W {device.WIDTH:g} um, L0 {point.length:g} um, sigma {point.sigma * 1000:g} nm, "
             f"lambda {point.lam * 1000:.3f} nm, c {point.curvature:.4g} /um^2, s = {point.s:.4f}",
             f"drawn lengths inside the bin {point.low:g} to {point.high:g} um",
             f"term {point.term() / width:.3f} half-widths (at least {TERM_HALF_WIDTHS:g}), bias of the thesis's form "
             f"{point.bias() / width:.3f} half-widths (at most {BIAS_HALF_WIDTHS:g})",
             "the cells at the kit's minimum length of 0.15 um rest on the fitted lambda alone, since the kit has no "
             "model bin under it and no proof point can draw lengths there"]
    if not decided:
        lines.append("no point of the four flavours meets both preconditions; this is the best one, undecided")
        lines += [f"mc_decided = 0", f"mc_prediction_thesis_i0 = {thesis:.6g}",
                  f"mc_prediction_curved_i0 = {curved:.6g}"]
        return lines
    lengths = point.length + point.sigma * noise
    tasks = [(number, point.device, float(length), models, temperature, vdd) for number, length in enumerate(lengths)]
    currents = pool.run(sample_job, tasks, folder, workers)
    found = interval(currents)
    predictions = {"thesis": ileak_w(nominal, point.sigma, point.lam),
                   "curved": curved_mean(nominal, point.sigma, point.lam, point.curvature), "I0": nominal}
    lines.append(f"I0 {nominal:.6e} A from the fit; Monte Carlo mean {found.mean:.6e} A, 95% interval "
                 f"{found.low:.6e} to {found.high:.6e} A over {len(currents)} decks, seed {SEED}")
    for name, value in predictions.items():
        lines.append(f"{name:<7} {value:.6e} A, {value / found.mean:.4f} of the Monte Carlo mean, "
                     f"{'inside' if found.holds(value) else 'outside'} the interval")
    lines += [f"mc_decided = 1",
              f"mc_samples = {len(currents)}",
              f"mc_term_half_widths = {point.term() / width:.6g}",
              f"mc_bias_half_widths = {point.bias() / width:.6g}",
              f"mc_thesis_share_of_mean = {predictions['thesis'] / found.mean:.6g}",
              f"mc_curved_share_of_mean = {predictions['curved'] / found.mean:.6g}",
              f"mc_mean_outside_ci = {0 if found.holds(predictions['thesis']) else 1}"]
    return lines
