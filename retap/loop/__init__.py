"""Loop design as code: the documents' equations and the filter/pump choice."""
from retap.loop.equations import (acquisition_time, c_for_jitter, charge_sharing_step,  # noqa: F401
                                  jitter_pp, omega_n, period_step_relocks, tau, tracking_slope)
