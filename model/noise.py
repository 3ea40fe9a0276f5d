# ============================================================================
# noise.py -- noise estimate from .noise at the switch states
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise_post  # noqa: E402


def noise_figure(run_dir):
    """SSB noise figure and contributors, an estimate from .noise at the switch states.

    The estimator of the noise bench is used as it is. It reads the .noise
    runs and the simulated netlist in run_dir.
    """
    return noise_post.estimate(Path(run_dir))
