"""Small-signal equations of the spanlock loop, in SI units (Hz, s, Hz/s)."""

import math
from dataclasses import dataclass

import numpy as np


class LoopError(ValueError):
    pass


@dataclass(frozen=True)
class Loop:
    """k_t is the output frequency step per second of PFD2 offset, poles are the
    ripple filter's loaded poles and latency is t_d (about T/2 plus the detectors)."""

    k_t: float
    k_s: float
    r_i: float
    r_d: float
    ratio: int
    f_ref: float = 50e6
    poles: tuple = ()
    latency: float = 0.0

    def __post_init__(self):
        for name in ("k_t", "k_s", "r_d", "ratio", "f_ref"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
                    or not math.isfinite(value):
                raise LoopError(f"{name} must be a positive number, got {value!r}")
        for name, value in (("r_i", self.r_i), ("latency", self.latency)):
            if not isinstance(value, (int, float)) or not value >= 0 or not math.isfinite(value):
                raise LoopError(f"{name} must be zero or positive, got {value!r}")
        if any(not (isinstance(p, (int, float)) and p > 0 and math.isfinite(p)) for p in self.poles):
            raise LoopError(f"filter poles must be positive, got {self.poles!r}")

    @property
    def period(self):
        return 1 / self.f_ref

    def steering(self, s):
        """P(s) = k_s (r_I/(s T) + r_D): PFD2 offset per main phase error."""
        return self.k_s * (self.r_i / (s * self.period) + self.r_d)

    def forward(self, s):
        """G(s) = K_t H_f(s) exp(-s t_d) / (N f_ref s): output time per PFD2 offset."""
        h_f = np.ones_like(s)
        for pole in self.poles:
            h_f = h_f / (1 + s / (2 * math.pi * pole))
        return self.k_t * h_f * np.exp(-s * self.latency) / (self.ratio * self.f_ref * s)

    def open_loop(self, freqs):
        s = laplace(freqs)
        return self.steering(s) * self.forward(s)

    def main_loop(self, freqs):
        """L/(1 + L): the main PFD's reference edge to the output."""
        gain = self.open_loop(freqs)
        return gain / (1 + gain)

    def whole_reference(self, freqs):
        """L/(1 + L) (1 - e^(sT/2)/P): both reference edges to the output, since the
        falling edge reaches PFD2 half a period ahead of the main PFD's path."""
        s = laplace(freqs)
        return self.main_loop(freqs) * (1 - np.exp(s * self.period / 2) / self.steering(s))

    def zero_hz(self):
        """Zero of P at r_I/(r_D T), whatever the code."""
        return self.r_i / (self.r_d * self.period) / (2 * math.pi)

    def crossover_hz(self, low=1e3, high=1e9):
        """Frequency where |L| = 1, by bisection in log frequency."""
        if abs(self.open_loop(low)) < 1 or abs(self.open_loop(high)) > 1:
            raise LoopError(f"|L| does not cross 1 between {low:g} and {high:g} Hz")
        for _ in range(80):
            middle = math.sqrt(low * high)
            if abs(self.open_loop(middle)) > 1:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def phase_margin_deg(self):
        return 180 + math.degrees(float(np.angle(self.open_loop(self.crossover_hz()))))

    # noise transfers, output time per source time
    def pfd2_entry(self, freqs):
        """Sources at PFD2 (integrating ring, line, PFD2): (1/P) L/(1 + L). Below
        the zero a ring's fractional frequency noise y, whose time is y/s, reaches
        the output as y T/(k_s r_I)."""
        s = laplace(freqs)
        return self.main_loop(freqs) / self.steering(s)

    def main_ring_entry(self, freqs):
        """Sources at the main ring (its devices, the V-to-I, their bias): 1/(1 + L)."""
        return 1 / (1 + self.open_loop(freqs))

    def main_pfd_entry(self, freqs):
        """Main PFD, pulse generator and divider edges: L/(1 + L)."""
        return self.main_loop(freqs)


def laplace(freqs):
    freqs = np.asarray(freqs, dtype=float)
    if np.any(~np.isfinite(freqs)) or np.any(freqs <= 0):
        raise LoopError("frequencies must be positive and finite")
    return 2j * math.pi * freqs


def gain_code(k_t, r_d, ks_table, crossover, ratio, f_ref=50e6, r_i=0.0, poles=(), latency=0.0):
    """Code whose loop crosses over nearest the target (in ratio), from the per-code
    k_s table (code 0 first). A tie goes to the higher code. With r_i, poles and
    latency left out the crossover is K_t k_s r_D/(2 pi N f_ref)."""
    if not ks_table:
        raise LoopError("the k_s table is empty")
    if not crossover > 0:
        raise LoopError(f"crossover must be positive, got {crossover!r}")
    best = None
    for code, k_s in enumerate(ks_table):
        loop = Loop(k_t=k_t, k_s=k_s, r_i=r_i, r_d=r_d, ratio=ratio, f_ref=f_ref, poles=tuple(poles),
                    latency=latency)
        distance = abs(math.log(loop.crossover_hz() / crossover))
        if best is None or distance <= best[0] + 1e-12:
            best = (distance, code)
    return best[1]
