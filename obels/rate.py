"""Packet change between pulse rates of 1 MHz and 5 MHz.

Both rates run the step bench on one circuit, in two ngspice runs with the same seed, so a
mismatch sample sees the same devices at both rates. Before every group, pulses run at the
test rate for 10 us with RST closed, so M1's gate has settled at that rate.
"""

import sys

from obels import packet

SETTLE_CLOCKS = 100
RATES = {"1": (6554, 10), "5": (32768, 2)}


def change_pct(step_1mhz, step_5mhz):
    """|p5 - p1| / p1 in percent."""
    if step_1mhz <= 0 or step_5mhz <= 0:
        raise ValueError(f"packet steps must be positive: {step_1mhz}, {step_5mhz}")
    return abs(step_5mhz - step_1mhz) / step_1mhz * 100


def main():
    from obels.sim import Session, SimError

    steps = {}
    try:
        session = Session()
        for name, (code, period) in RATES.items():
            pulses = SETTLE_CLOCKS // period
            reads = packet.read(session, f"rate_{name}mhz", code=code, period=period,
                                pre=pulses, between=pulses)
            steps[name] = packet.step_from_reads(reads)
            print(f"p{name}_mv = {steps[name]:.5f}", flush=True)
        change = change_pct(steps["1"], steps["5"])
    except (SimError, ValueError) as error:
        print(f"rate: {error}", file=sys.stderr)
        return 1
    print(f"change_pct = {change:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
