"""Written inputs of the noise tests."""

import math


def spectrum_text(low=1e3, high=1e9, per_decade=20, amplitude=1e-13):
    """A flat onoise_spectrum file as the noise deck writes it, log-spaced."""
    decades = math.log10(high / low)
    points = round(decades * per_decade) + 1
    lines = [" frequency         onoise_spectrum  "]
    for k in range(points):
        f = low * 10 ** (decades * k / (points - 1))
        lines.append(f" {f:.10e}  {amplitude:.10e} ")
    return "\n".join(lines) + "\n"
