from dataclasses import dataclass

import numpy as np

from . import blocks, measure
from .blocks import BlockError, Table
from .session import Session

# LOCK POINT
# The lock point comes first, from the operating point, and the kicks follow at
# the lock code once the code step's window has passed. Kick times are written
# into the deck, so the lock point's windows must end in time.
LOCK_POINT_END = blocks.RING_SETTLE + 3 * blocks.GAIN_SPAN + 2 * blocks.GAIN_SETTLE
FIT_FROM = LOCK_POINT_END - blocks.GAIN_SPAN
FIRST_KICK = FIT_FROM + blocks.KICK_LEAD


@dataclass
class LockPoint:
    band: int
    code: int
    kicks: blocks.Kicks


@dataclass
class Corner:
    table: Table
    kicks: blocks.Kicks
    simulated: float


def deck(setting, temperature, band, code, times, charges):
    extra = [blocks.kick_source("ikick", "xring.n1", times, charges),
             ".save v(clk_out) v(vring) v(xring.n1) v(xring.n2) v(xring.n3)"]
    return blocks.ring_deck(setting, temperature, band, code, extra=extra)


def run(setting, folder, temperature, fit, band, code, target, reach, share, lock):
    """The corner's ring transient: lock point, kicks, tracking units and the bands about the lock band.

    share and lock are Futures that this run settles: the fine range in the lock
    band against the fit's, as soon as it is measured, and the LockPoint with the
    kicks, for the noise runs, before the tracking units.
    """
    try:
        return corner_run(setting, folder, temperature, fit, band, code, target, reach, share, lock)
    except BaseException as error:
        for future in (share, lock):
            if not future.done():
                future.set_exception(BlockError(f"the corner's ring run failed: {error}"))
        reach.abort()
        raise


def corner_run(setting, folder, temperature, fit, band, code, target, reach, share, lock):
    vdd = float(setting["vdd"])
    codes = blocks.gain_codes(code)
    times, charges = blocks.kick_times(FIRST_KICK), blocks.kick_charges()
    path = folder / "corner.spice"
    path.write_text(deck(setting, temperature, band, codes[0], times, charges))
    table = Table(temperature, fit=fit, lock_band=band)
    session = blocks.keep(Session(path, folder, "corner.log"))
    bench = blocks.Bench(session, vdd, band, codes[0])
    session.start(f"tran {blocks.MAX_STEP} {blocks.KEPT_STOP} 0 {blocks.MAX_STEP}", blocks.RING_SETTLE)

    # LOCK POINT
    # The bank fit is checked in the lock band, and the lock code is taken
    # from two measured codes there.
    ends = [bench.fitted(band, codes[0], 0.0, blocks.GAIN_SPAN)]
    rise = session.now()
    ends.append(bench.fitted(band, codes[1], blocks.GAIN_SETTLE, blocks.GAIN_SPAN))
    table.check = ends[0] / fit.frequency(band, codes[0]) - 1
    table.share_ratio = blocks.pair_share(codes, ends) / fit.share(band)
    share.set_result(table.share_ratio)
    table.gain = (ends[1] - ends[0]) / (codes[1] - codes[0])
    table.lock_code = int(round(codes[0] + (target - ends[0]) / table.gain))
    if not 0 <= table.lock_code <= 255:
        raise BlockError(f"band {band} needs code {table.lock_code} for the target")
    at = session.now()
    bench.set(band, table.lock_code)
    settled = at + blocks.GAIN_SETTLE
    session.run_to(settled + blocks.GAIN_SPAN)
    edges = bench.edges()
    table.lock_frequency = measure.fitted_frequency(edges, settled, settled + blocks.GAIN_SPAN, blocks.PATTERN)
    # The loop moves the code both ways, and a rise reads slower than a fall
    # (0.94 against 0.67 ns at tt), so the delay is the mean of the two steps
    table.code_delays = tuple(measure.step_delay(edges, start, start - blocks.GAIN_SPAN, start + blocks.GAIN_SETTLE,
                                                 start + blocks.GAIN_SETTLE + blocks.GAIN_SPAN, blocks.PATTERN)
                              for start in (rise, at))
    table.code_delay = float(np.mean(table.code_delays))
    if settled > FIT_FROM + 1e-12 or session.now() > FIRST_KICK:
        raise BlockError(f"the lock point ended at {session.now() * 1e9:.1f} ns, "
                         f"after {LOCK_POINT_END * 1e9:.1f} ns where the kicks are placed")

    # IMPULSE SENSITIVITY
    session.run_to(blocks.kicks_stop(times))
    wave = session.vectors(["v(vring)", "v(xring.n1)", "v(xring.n2)", "v(xring.n3)"], "kicks.raw")
    kicks = blocks.kicks_from(wave, times, charges, FIT_FROM)
    lock.set_result(LockPoint(band, table.lock_code, kicks))

    # TRACKING UNITS AND LOCAL BANDS
    table.words = blocks.word_walk(bench, blocks.WORD_SETTLE)
    table.units = blocks.unit_shares(table.words)
    table.local_code = table.lock_code
    table.local = blocks.walk(bench, reach.span(), table.lock_code)
    table.simulated = session.now()
    table.bench = bench
    return Corner(table, kicks, table.simulated)
