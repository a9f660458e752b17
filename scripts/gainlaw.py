#!/usr/bin/env python3
# frictiongain gain-law model

from dataclasses import dataclass

import numpy as np

import gainfit

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# Band of the specification's noise row
NOISE_LOW_HZ = 10.0
NOISE_HIGH_HZ = 20e3


class ModelError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


# Triode element

@dataclass
class TriodeLaw:
    """Small-signal conductance of one triode device at zero drain-source voltage.

    g = beta * Vov / (1 + theta * Vov), with the overdrive Vov carried smoothly from weak
    into strong inversion as in the EKV model: with x = (Vgs - Vt) / (2 n Ut),
    Vov = 2 n Ut ln(1 + exp(x)) * exp(x) / (1 + exp(x)). Vov is Vgs - Vt in strong
    inversion and falls as exp((Vgs - Vt) / (n Ut)) in weak inversion. For a PMOS device,
    Vgs is the source-gate voltage.
    """
    beta: float
    threshold: float
    slope: float
    theta: float
    temp_c: float

    def overdrive(self, vgs):
        width = 2 * self.slope * thermal_voltage(self.temp_c)
        x = (np.asarray(vgs, dtype=float) - self.threshold) / width
        return width * np.logaddexp(0.0, x) / (1 + np.exp(-x))

    def conductance(self, vgs):
        overdrive = self.overdrive(vgs)
        return self.beta * overdrive / (1 + self.theta * overdrive)


def fit_law(vgs, conductance, temp_c, floor=0.0):
    """Fit a TriodeLaw to simulated conductance.

    Each point's error is taken relative to its conductance plus floor, the least that the
    element conducts in use, so a partner device far below its main one does not steer
    the fit. For a given threshold and slope the law is linear in 1/beta and theta/beta, so
    those two come from least squares and the threshold and slope from a grid that is
    refined twice.
    """
    vgs = np.asarray(vgs, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if vgs.size < 6 or vgs.size != conductance.size:
        raise ModelError(f"a law fit needs at least 6 matching points, got {vgs.size} "
                         f"and {conductance.size}")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(conductance))):
        raise ModelError("a law fit was given a value that is not a finite number")
    if np.any(conductance <= 0):
        raise ModelError("a law fit was given a conductance that is not positive")

    weight = conductance / (conductance + floor)

    def solve(threshold, slope):
        # 1/g = (1/beta)/Vov + theta/beta, scaled by g so that each residual is relative
        law = TriodeLaw(1.0, threshold, slope, 0.0, temp_c)
        overdrive = law.overdrive(vgs)
        columns = np.column_stack([conductance / overdrive, conductance]) * weight[:, None]
        (inverse_beta, theta_over_beta), *_ = np.linalg.lstsq(columns, weight, rcond=None)
        if inverse_beta <= 0:
            return np.inf, None
        residual = columns @ [inverse_beta, theta_over_beta] - weight
        law = TriodeLaw(1 / inverse_beta, threshold, slope, theta_over_beta / inverse_beta,
                        temp_c)
        return float(np.sum(residual**2)), law

    # Search threshold and slope, then refine about the best point
    thresholds = np.linspace(vgs.min() - 0.3, vgs.max(), 131)
    slopes = np.linspace(1.0, 2.5, 31)
    best = (np.inf, None, 0.0, 0.0)
    for _ in range(3):
        for threshold in thresholds:
            for slope in slopes:
                error, law = solve(threshold, slope)
                if error < best[0]:
                    best = (error, law, threshold, slope)
        _, _, threshold, slope = best
        step_t = thresholds[1] - thresholds[0]
        step_n = slopes[1] - slopes[0]
        thresholds = np.linspace(threshold - step_t, threshold + step_t, 21)
        slopes = np.linspace(max(1.0, slope - step_n), slope + step_n, 21)
    if best[1] is None:
        raise ModelError("no triode law fits the simulated conductance")
    return best[1]


def element_conductance(law, vgs_main, vgs_partner=None, partner_width=1.0):
    """One triode element: its main device and, where it has one, its partner in parallel.

    partner_width is the partner's width over the main device's, at the same length.
    """
    conductance = law.conductance(vgs_main)
    if vgs_partner is not None:
        conductance = conductance + partner_width * law.conductance(vgs_partner)
    return conductance


# Gain cell

@dataclass
class CellShape:
    """How the triode devices of one cell are joined.

    R1 is r1_series devices in series between the pair's sources, and the R2 element is
    r2_series devices in series between the outputs; each device is a main and a partner
    in parallel where the cell has partners, the partner r2_partner_width times as wide.
    """
    r1_series: int
    r2_series: int
    r2_partner_width: float = 1.0


def degeneration(shape, g1, tail=np.inf):
    """R1, the whole resistance between the pair's sources.

    tail is the output resistance of one side's tail. Each tail stands across its half of
    R1 in the half circuit, which matters only where a tail leaves saturation.
    """
    return parallel(shape.r1_series / g1, 2 * tail)


def load_half(shape, g2):
    """R2, half of the element between the outputs."""
    return shape.r2_series / g2 / 2


def cell_gain(r1, r2, gm, body=0.0):
    """Differential gain of one folded-cascode cell: 2 R2 / ((1 + body) R1 + 2/gm).

    body is gmb/gm of the input pair. A pair whose bulk is not at its source carries the
    signal at its source on gmb too, which lengthens R1 by (1 + body); with the bulk at the
    source, body is zero and the law is 2 R2 / (R1 + 2/gm).
    """
    return 2 * r2 / ((1 + body) * r1 + 2 / gm)


def parallel(*resistances):
    with np.errstate(divide="ignore"):
        return 1 / sum(1 / np.asarray(value, dtype=float) for value in resistances)


def cascoded(resistance, gm, ro):
    """Resistance looking into a cascode's drain, with a resistance at its source."""
    return ro + (1 + gm * ro) * resistance


@dataclass
class FoldedOutput:
    """One output of a folded-cascode cell, in its half circuit.

    fold is the resistance of the folding devices at the fold node, other the resistance of
    everything else at the output (the sinks, or a cascoded load), cascode_gm the gm + gmb
    of the cascode between them and cascode_ro its own output resistance.
    """
    fold: float
    other: float
    cascode_gm: float
    cascode_ro: float

    def resistance(self, r2):
        """R2 in parallel with all else at the output."""
        return parallel(r2, self.other, cascoded(self.fold, self.cascode_gm, self.cascode_ro))

    def share(self, r2):
        """Part of the pair's signal current that the cascode carries on to the output.

        The rest is lost in the folding devices: the cascode's source presents
        (ro + R_load)/(1 + gm ro), which rises with R2.
        """
        entry = (self.cascode_ro + parallel(r2, self.other)) / (1 + self.cascode_gm
                                                                  * self.cascode_ro)
        return self.fold / (self.fold + entry)


def folded_gain(r1, r2, gm, body, output):
    """Gain of one cell with its real output: 2 R2' / ((1 + body) R1 + 2/gm) times the
    share of the signal current that reaches the output, where R2' is R2 in parallel with
    the output resistance of the cell."""
    return cell_gain(r1, output.resistance(r2), gm, body) * output.share(r2)


def decibels(gain):
    gain = np.asarray(gain, dtype=float)
    if np.any(gain <= 0):
        raise ModelError("a gain that is not positive has no value in dB")
    return 20 * np.log10(gain)


# dB-linear fit

def linearity(vctrl, gain_db):
    """Range, maximum gain and the deviation from the best-fit dB-linear line.

    The window and the fit are the gain bench's own: 36 dB centred on the mid-range gain.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    figures = gainfit.range_figures(vctrl, gain_db)
    inside, problem = gainfit.select_window(vctrl, gain_db, figures)
    if problem:
        raise ModelError(problem)
    slope, residual = gainfit.fit_line(vctrl[inside], gain_db[inside])
    figures["linearity_db"] = float(np.abs(residual).max())
    figures["slope_db_per_v"] = float(slope)
    return figures


# Input-referred noise at maximum gain

@dataclass
class CellNoise:
    """Noise of the main sources of one cell, each integrated over the band.

    Currents are the power of one side's bank (A^2); the cell is two such sides.
    """
    pair: float
    tail: float
    output: float


def resistor_noise(resistance, temp_c, band_hz):
    """Thermal noise voltage power of a resistance over the band, 4kTR B (V^2)."""
    return 4 * BOLTZMANN * (temp_c + KELVIN) * resistance * band_hz


def conductance_noise(conductance, temp_c, band_hz):
    """Thermal noise current power of a conductance over the band, 4kTG B (A^2)."""
    return 4 * BOLTZMANN * (temp_c + KELVIN) * conductance * band_hz


def cell_input_noise(noise, r1, r2, gm, body, temp_c, band_hz):
    """Input-referred noise power of one cell, term by term (V^2).

    A pair device's drain noise refers to its gate by 1/gm. R1's own noise voltage refers
    by (1 + body), and a tail's noise current at a pair source by (1 + body) R1/2. A current
    at an output (folding source, sink or load) refers by ((1 + body) R1 + 2/gm)/2, and
    R2's own current by twice that. The small loss in the folding devices is left out.
    """
    follow = (1 + body) * r1 + 2 / gm
    r2_current = conductance_noise(1 / (2 * r2), temp_c, band_hz)
    return {
        "r1": resistor_noise(r1, temp_c, band_hz) * (1 + body)**2,
        "pair": 2 * noise.pair / gm**2,
        "tail": 2 * noise.tail * ((1 + body) * r1 / 2)**2,
        "output": 2 * noise.output * (follow / 2)**2,
        "r2": r2_current * follow**2,
    }


def band():
    return NOISE_HIGH_HZ - NOISE_LOW_HZ


# The chain

CELL_N = CellShape(r1_series=2, r2_series=8)
CELL_P = CellShape(r1_series=2, r2_series=24, r2_partner_width=4.0)


@dataclass
class Laws:
    r1: TriodeLaw
    r2a: TriodeLaw
    r1p: TriodeLaw
    r2b: TriodeLaw


@dataclass
class Blocks:
    """What the block simulations give against VCTRL.

    lines holds the gate lines by port name, sources the source potential of each triode
    element (r1, r2a, r1p, r2b), gm1 and gm2 the transconductance of each pair's side,
    body1 and body2 its gmb/gm, output1 and output2 each cell's FoldedOutput, and tail1
    and tail2 the output resistance of one side's tail.
    """
    vctrl: np.ndarray
    lines: dict
    sources: dict
    gm1: np.ndarray
    gm2: np.ndarray
    body1: np.ndarray
    body2: np.ndarray
    output1: FoldedOutput
    output2: FoldedOutput
    tail1: float = np.inf
    tail2: float = np.inf


def cells(laws, blocks):
    """R1, R2, gm, gmb/gm and the output of each cell against VCTRL."""
    lines, sources = blocks.lines, blocks.sources
    g1 = element_conductance(laws.r1, lines["vg1n"] - sources["r1"],
                             lines["vg1nx"] - sources["r1"])
    g2a = element_conductance(laws.r2a, lines["vg2a"] - sources["r2a"],
                              lines["vg2ax"] - sources["r2a"])
    g1p = element_conductance(laws.r1p, sources["r1p"] - lines["vg1p"])
    g2b = element_conductance(laws.r2b, lines["vg2b"] - sources["r2b"],
                              lines["vg2bx"] - sources["r2b"], CELL_P.r2_partner_width)
    first = (degeneration(CELL_N, g1, blocks.tail1), load_half(CELL_N, g2a), blocks.gm1,
             blocks.body1, blocks.output1)
    second = (degeneration(CELL_P, g1p, blocks.tail2), load_half(CELL_P, g2b), blocks.gm2,
              blocks.body2, blocks.output2)
    return first, second


def chain_gain_db(laws, blocks):
    """Gain of the two cells in cascade, in dB, against VCTRL."""
    first, second = cells(laws, blocks)
    return decibels(folded_gain(*first) * folded_gain(*second))


def chain_noise(laws, blocks, first_noise, second_noise, source_resistance, temp_c):
    """Input-referred noise at the last control point (maximum gain), term by term (V^2).

    The second cell's noise refers to the chain's input through the first cell's gain.
    The bench's source resistance on each input is a term of its own.
    """
    first, second = cells(laws, blocks)
    r1, r2, gm, body = (value[-1] for value in first[:4])
    gain1 = folded_gain(r1, r2, gm, body, first[4])
    terms = {f"cell1_{name}": power for name, power
             in cell_input_noise(first_noise, r1, r2, gm, body, temp_c, band()).items()}
    r1, r2, gm, body = (value[-1] for value in second[:4])
    for name, power in cell_input_noise(second_noise, r1, r2, gm, body, temp_c,
                                        band()).items():
        terms[f"cell2_{name}"] = power / gain1**2
    terms["source"] = resistor_noise(2 * source_resistance, temp_c, band())
    return terms
