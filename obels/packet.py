"""Dark packet reads: four groups of four packets, each from reset (benches/step.sp)."""

STEP_BENCH = "benches/step.sp"
RATE_LINE = ".param vref=1.0 code=6554 p=10 npre=1 nb=1 nidle=0"
TRIM_LINE = ".param trim=16 trim_prev=16"
GROUPS = 4
PACKETS = 16


def read_names():
    """The reads that benches/step.sp writes: VOUT (v) and SHOUT (s), before (0) and after (1)."""
    return [f"{c}{i}_{g}" for c in "vs" for i in (0, 1) for g in range(GROUPS)]


def step_from_reads(reads, gain=1.0, channel="v"):
    """Per-packet step in mV: the four group steps over 16 packets, over the read's gain."""
    if gain == 0:
        raise ValueError("a read gain of zero")
    total = sum(reads[f"{channel}0_{g}"] - reads[f"{channel}1_{g}"] for g in range(GROUPS))
    return total / gain / PACKETS * 1e3


def rate_line(code, period, pre, between, idle=0):
    """The bench's rate parameters: code, clocks between pulses, pulses before and between
    groups, and idle clocks before the first pulse."""
    return f".param vref=1.0 code={code} p={period} npre={pre} nb={between} nidle={idle}"


def trim_line(trim, previous):
    return f".param trim={trim} trim_prev={previous}"


# idle clocks after a TRIM change: 20 us, at least seven of VGS1's time constants (bench
# vgs1_settle, row vgs1_settle at 20/7 us)
SETTLE_CLOCKS = 200


def deck(session, code=6554, period=10, pre=1, between=1, idle=0, trim=16, previous=None, temp=None):
    """The step bench's text at the given rate and trim code.

    TRIM moves from previous to trim at 200 ns; idle clocks with CODE at 0 give it time to settle.
    """
    previous = trim if previous is None else previous
    replace = {
        RATE_LINE: rate_line(code, period, pre, between, idle),
        TRIM_LINE: trim_line(trim, previous),
    }
    return session.deck(STEP_BENCH, replace, temp)


def read(session, name, **settings):
    """Run one packet read and return its reads."""
    return session.run(name, deck(session, **settings), "packet_reads.txt", read_names())
