# ---------------------------------------------------------------------------
# budget.py    voltage and timing budget of a slicer decision
# ---------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from cowlrx.params import ModelError

# Voltage
NOISE_CREST = 7.0                # Q(7) = 1.3e-12, one side of a Gaussian tail

# Timing
RANDOM_JITTER_PS_RMS = 0.2       # clock source and buffer, estimate
JITTER_CREST = 14.0              # peak to peak of a Gaussian at 1e-12, both tails
DUTY_CYCLE_ERROR_PS = 1.0        # clk0 against clk180, worst seed of the clock mismatch bench
PLACEMENT_STEP_PS = 0.5          # half the lane's 1 ps clock placement grid
APERTURE_SPREAD_PS = 2.0         # slicer aperture over input level and corner


@dataclass(frozen=True)
class Budget:
    """Terms taken off the noise-free eye, each as a separate figure."""

    trim_offset_mv: float = 0.0          # half the largest step, trim map run
    threshold_step_mv: float = 0.0       # half the largest step, threshold map run
    noise_mv_rms: float = 0.0            # front end and slicer estimates
    random_jitter_ps_rms: float = RANDOM_JITTER_PS_RMS
    duty_cycle_error_ps: float = DUTY_CYCLE_ERROR_PS
    placement_step_ps: float = PLACEMENT_STEP_PS
    aperture_spread_ps: float = APERTURE_SPREAD_PS

    @property
    def voltage_mv(self):
        return self.trim_offset_mv + self.threshold_step_mv + NOISE_CREST * self.noise_mv_rms

    @property
    def deterministic_jitter_ps(self):
        return self.duty_cycle_error_ps + self.placement_step_ps + self.aperture_spread_ps

    @property
    def timing_ps(self):
        return JITTER_CREST * self.random_jitter_ps_rms + self.deterministic_jitter_ps


# every term zero, for the bare peak-distortion eye
ZERO = Budget(random_jitter_ps_rms=0.0, duty_cycle_error_ps=0.0,
              placement_step_ps=0.0, aperture_spread_ps=0.0)


# ---------------------------------------------------------------------------
# Terms from the block runs
# ---------------------------------------------------------------------------

def half_step(map_mv, name):
    """Half the largest step of a monotonic code map."""
    steps = np.diff(np.asarray(map_mv, dtype=float))
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ModelError(f"{name} is not monotonic in its code")
    return float(np.abs(steps).max()) / 2.0


def total_noise(frontend_mv_rms, slicer_mv_rms):
    """Front end and slicer, uncorrelated."""
    return float(np.hypot(frontend_mv_rms, slicer_mv_rms))


def from_params(params):
    return Budget(trim_offset_mv=half_step(params.trim_map_mv, "trim map"),
                  threshold_step_mv=half_step(params.thr_map_mv, "threshold map"),
                  noise_mv_rms=total_noise(params.frontend_noise_mv_rms,
                                           params.slicer_noise_mv_rms))
