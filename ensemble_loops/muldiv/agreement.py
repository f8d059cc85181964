# -----------------------------------------------------------------------------
# agreement.py   Monte Carlo of the calibration against the mismatch model
# -----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..flow.spice_run import SizingError
from . import calibration, model
from .sizing import corners

CORNERS       = ("tt", "ss_cold", "ff_hot")
SAMPLES       = 40
SPREAD_FACTOR = 1.3       # measured sigma(ln G) over the model's, either way
RESIDUAL_PCT  = 0.3       # per sample, measured error against the predicted one

FIGURES = (("gain_untrimmed", "code", "gain_trimmed", "gain_error_pct")
           + tuple(f"{kind}_{index}" for index in range(1, calibration.SEARCH.steps + 1)
                   for kind in ("code", "gain")))


class AgreementError(SizingError):
    """A run folder that cannot be read as a whole Monte Carlo."""


@dataclass(frozen=True)
class Sample:
    corner: str
    seed: int
    gain_untrimmed: float     # unit-point gain at 27 C, code 16
    code: int                 # code the search kept
    error_pct: float          # trimmed gain error at the corner, a magnitude
    steps: tuple = ()         # (code, gain at 27 C) of every step after code 16
    gain_trimmed: float = 0.0     # measured gain at 27 C with the kept code

    def searched(self, base, how=calibration.SEARCH):
        """Code that the Python search keeps on this sample's measured gains, or None.

        The search may ask only for codes that the bench measured, and each code
        must read the gain that the bench printed for it.
        """
        measured = {calibration.MID_CODE: self.gain_untrimmed}
        for code, gain in self.steps:
            if measured.setdefault(code, gain) != gain:
                return None
        try:
            code, steps = calibration.search(lambda code: measured.get(code, float("nan")),
                                             base, how)
        except SizingError:
            return None
        if [step[0] for step in steps[1:]] != [step[0] for step in self.steps]:
            return None
        return code


# -----------------------------------------------------------------------------
# Reading what the sign-off run left
# -----------------------------------------------------------------------------

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise AgreementError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise AgreementError(f"{where}: {text!r} is not finite")
    return value


def table_values(spec_dir):
    """gain_error of every sample in values.csv, by (corner, seed)."""
    path = Path(spec_dir) / "values.csv"
    if not path.is_file():
        raise AgreementError(f"{path} is missing")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise AgreementError(f"{path}: no row, where and value columns")
        for line in reader:
            if line["row"] != "gain_error":
                continue
            match = re.fullmatch(r"(\w+) sample (\d+)", line["where"] or "")
            if match is None:
                raise AgreementError(f"{path}: gain_error at {line['where']!r} names no sample")
            key = (match.group(1), int(match.group(2)))
            if key in found:
                raise AgreementError(f"{path}: {key[0]} sample {key[1]} appears twice")
            found[key] = number(line["value"], f"{path}, {key[0]} sample {key[1]}")
    return found


def run_figures(folder):
    """Seed of one run and the figures that its log prints, each exactly once."""
    deck, log = folder / "run.sp", folder / "run.log"
    for path in (deck, log):
        if not path.is_file():
            raise AgreementError(f"{path} is missing")
    seeds = re.findall(r"^\.option seed=(\d+)\s*$", deck.read_text(), re.MULTILINE)
    if len(seeds) != 1:
        raise AgreementError(f"{deck}: {len(seeds)} seed lines, not one")
    text = log.read_text(errors="replace")
    figures = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (.*)$", text, re.MULTILINE)
        if len(values) != 1:
            raise AgreementError(f"{log}: {name} printed {len(values)} times, not once")
        figures[name] = number(values[0].strip(), f"{log}, {name}")
    return int(seeds[0]), figures


def read_run(spec_dir, corners=CORNERS, count=SAMPLES):
    """Every Monte Carlo sample of the calibration bench, matched by corner and seed."""
    spec_dir = Path(spec_dir)
    table = table_values(spec_dir)
    samples = {}
    for corner in corners:
        samples[corner] = []
        for seed in range(1, count + 1):
            if (corner, seed) not in table:
                raise AgreementError(f"values.csv holds no gain_error for {corner} sample {seed}")
            folder = spec_dir / "calibration" / f"{corner}_sample_{seed}"
            found_seed, figures = run_figures(folder)
            if found_seed != seed:
                raise AgreementError(f"{folder} ran with seed {found_seed}, not {seed}")
            if not math.isclose(figures["gain_error_pct"], table[(corner, seed)],
                                rel_tol=1e-4, abs_tol=1e-6):
                raise AgreementError(f"{folder}: gain_error_pct {figures['gain_error_pct']} "
                                     f"differs from values.csv ({table[(corner, seed)]})")
            codes = [figures["code"]] + [figures[f"code_{index}"]
                                          for index in range(1, calibration.SEARCH.steps + 1)]
            for code in codes:
                if code != int(code) or int(code) not in calibration.CODES:
                    raise AgreementError(f"{folder}: code {code} is not a code of 0 to 31")
            gains = ["gain_untrimmed", "gain_trimmed"] + [f"gain_{index}" for index
                                                          in range(1, calibration.SEARCH.steps + 1)]
            for name in gains:
                if figures[name] <= 0:
                    raise AgreementError(f"{folder}: {name} {figures[name]} is not positive")
            steps = tuple((int(figures[f"code_{index}"]), figures[f"gain_{index}"])
                          for index in range(1, calibration.SEARCH.steps + 1))
            samples[corner].append(Sample(corner, seed, figures["gain_untrimmed"],
                                          int(figures["code"]), figures["gain_error_pct"],
                                          steps, figures["gain_trimmed"]))
    extra = sorted(key for key in table if key[0] not in corners or key[1] > count)
    if extra:
        raise AgreementError(f"values.csv holds samples outside the run: {extra[:3]}")
    return samples


# -----------------------------------------------------------------------------
# The three agreements
# -----------------------------------------------------------------------------

def variances(setting):
    """Variance of ln G at 27 C from the loop and from the mirror at code 16."""
    loop = sum(setting.a_vt_n ** 2 / area for area in setting.quad_areas)
    loop /= setting.slope_quad_trim ** 2
    mirror = (setting.a_vt_p ** 2 / setting.unit_area
              * (1 / setting.inputs + 1 / (setting.base + calibration.MID_CODE)))
    mirror /= setting.slope_unit_trim ** 2
    return loop, mirror


def ratios(setting):
    """Ratio of n U_T, 27 C over the corner, of a loop device and of a mirror unit."""
    return (setting.slope_quad_trim / setting.slope_quad,
            setting.slope_unit_trim / setting.slope_unit)


def return_ratio(setting):
    """Ratio of n U_T, 27 C over the corner, of the loop and of the mirror, by their variance.

    A sample's mismatch at 27 C is split between the loop and the mirror as
    their variances stand, on average, and each part returns by its own ratio.
    """
    loop, mirror = variances(setting)
    loop_ratio, mirror_ratio = ratios(setting)
    return (loop * loop_ratio + mirror * mirror_ratio) / (loop + mirror)


def split_scatter(setting):
    """Standard deviation in % of the return that the gains at 27 C cannot place.

    The gains at 27 C read the sum of the loop's and the mirror's mismatch,
    never the split, so a sample whose split lies off the average returns by
    another ratio than return_ratio.
    """
    loop, mirror = variances(setting)
    loop_ratio, mirror_ratio = ratios(setting)
    return abs(loop_ratio - mirror_ratio) * math.sqrt(loop * mirror / (loop + mirror)) * 100


def expected_worst(sigma, count=SAMPLES):
    """Mean of the largest magnitude among count normal values of standard deviation sigma."""
    if not (isinstance(sigma, (int, float)) and sigma >= 0 and math.isfinite(sigma)):
        raise AgreementError(f"standard deviation {sigma!r} is not a number of at least 0")
    if not (isinstance(count, int) and count > 0):
        raise AgreementError(f"sample count {count!r} must be a positive whole number")
    if sigma == 0:
        return 0.0

    # integral of P(largest > x), out to 12 sigma
    step = 12.0 / 4800
    above = [1 - math.erf(index * step / math.sqrt(2)) ** count for index in range(4801)]
    return (sum(above) - (above[0] + above[-1]) / 2) * step * sigma


def predicted_log_gain(setting, gain_untrimmed, gain_trimmed, code):
    """ln of the gain at the corner from the sample's gains at 27 C, its code and the n U_T ratios.

    The mismatch at code 16 returns by return_ratio. The segments that the kept
    code exchanges are mirror units, so their part of the measured scale,
    gain_trimmed over gain_untrimmed against k(code), returns by the unit's own
    ratio.
    """
    for name, gain in (("gain_untrimmed", gain_untrimmed), ("gain_trimmed", gain_trimmed)):
        if not (isinstance(gain, (int, float)) and not isinstance(gain, bool) and gain > 0
                and math.isfinite(gain)):
            raise AgreementError(f"{setting.name}: {name} {gain!r} is not a positive number")
    scale = math.log(calibration.k(code, setting.base))
    untrimmed = math.log(gain_untrimmed) - math.log(setting.gain_trim)
    exchanged = math.log(gain_trimmed) - math.log(gain_untrimmed) - scale
    return (math.log(setting.gain) + scale + return_ratio(setting) * untrimmed
            + ratios(setting)[1] * exchanged)


def predicted_error_pct(setting, gain_untrimmed, gain_trimmed, code):
    return abs(math.expm1(predicted_log_gain(setting, gain_untrimmed, gain_trimmed, code))) * 100


@dataclass
class Agreement:
    corner: str
    code_misses: list         # (seed, code in ngspice, code of the relation)
    sigma: float              # sigma(ln G) of the samples at 27 C, %
    model_sigma: float        # the model's, %
    residual: float           # largest |measured - predicted| error, %
    residual_seed: int
    split_worst: float = 0.0  # expected largest residual of the loop-mirror split alone, %

    @property
    def ratio(self):
        return self.sigma / self.model_sigma

    @property
    def codes_hold(self):
        return not self.code_misses

    @property
    def spread_holds(self):
        return 1 / SPREAD_FACTOR <= self.ratio <= SPREAD_FACTOR

    @property
    def residual_holds(self):
        return self.residual <= RESIDUAL_PCT


def agree(samples, setting, model_sigma):
    """The three agreements of one corner; model_sigma is sigma(ln G) in %."""
    if len(samples) < 2:
        raise AgreementError(f"{setting.name}: {len(samples)} samples give no spread")
    if not (model_sigma > 0 and math.isfinite(model_sigma)):
        raise AgreementError(f"{setting.name}: model sigma {model_sigma!r} is not positive")
    searched = [(sample, sample.searched(setting.base, setting.search)) for sample in samples]
    misses = [(sample.seed, sample.code, code) for sample, code in searched
              if code != sample.code]
    logs = np.log([sample.gain_untrimmed for sample in samples])
    differences = [abs(sample.error_pct - predicted_error_pct(setting, sample.gain_untrimmed,
                                                              sample.gain_trimmed, sample.code))
                   for sample in samples]
    worst = int(np.argmax(differences))
    return Agreement(setting.name, misses, float(np.std(logs, ddof=1)) * 100, model_sigma,
                     differences[worst], samples[worst].seed,
                     expected_worst(split_scatter(setting), len(samples)))


def model_sigma(setting):
    return model.predict(setting).sigma_trim * 100


def report(agreements):
    lines = ["| corner | code misses | sigma(ln G) | model | ratio | worst residual | seed "
             "| split alone |",
             "| --- | --- | --- | --- | --- | --- | --- | --- |"]
    for found in agreements:
        lines.append(f"| {found.corner} | {len(found.code_misses)} | {found.sigma:.3f} % | "
                     f"{found.model_sigma:.3f} % | {found.ratio:.3f} | {found.residual:.3f} % | "
                     f"{found.residual_seed} | {found.split_worst:.3f} % |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ensemble_loops.muldiv.agreement",
                                     description="Compare the calibration's Monte Carlo "
                                                 "with the mismatch model.")
    parser.add_argument("spec", nargs="?", default="build/signoff/muldiv/spec",
                        help="spec folder of a sign-off run")
    args = parser.parse_args(argv)
    samples = read_run(args.spec)
    library, design = corners.sized()
    settings = {corner.name: model.corner_setting(library, design, corner)
                for corner in corners.CORNERS if corner.name in CORNERS}
    agreements = [agree(samples[corner], settings[corner], model_sigma(settings[corner]))
                  for corner in CORNERS]
    print(report(agreements), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
