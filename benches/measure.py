"""Lane measurements: PRBS streams, bit compare, eye at the pad, energy."""
import numpy as np

# the lane's DQ pattern, which the strobe path deck sends too
SEED_DQ = 0x7F


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, first bit first."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("PRBS7 seed must be non-zero")
    bits = np.empty(count, dtype=np.int8)
    for i in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits[i] = state >> 6 & 1
        state = ((state << 1) | new) & 0x7F
    return bits


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        names = handle.readline().split()
        if not names:
            raise ValueError(f"{path}: no header")
        rows = np.loadtxt(handle, ndmin=2)
    if rows.size == 0:
        raise ValueError(f"{path}: no data")
    if rows.shape[1] != len(names):
        raise ValueError(f"{path}: {rows.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: non-finite values")
    return {name.lower(): rows[:, i] for i, name in enumerate(names)}


def crossings(time, signal, level, rising=True):
    """Interpolated times where signal crosses level in one direction."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edge_offsets(times, edges):
    """Each time after edges[0], as its time after the latest of the rising edges before it."""
    times = np.asarray(times, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or np.any(np.diff(edges) <= 0):
        raise ValueError("the clock edges must rise in time")
    times = np.sort(times[times > edges[0]])
    return times - edges[np.searchsorted(edges, times, side="right") - 1]


def change_offsets(time, signal, level, edges):
    """Each crossing of level after edges[0], either way, as its time after the latest edge before it."""
    times = np.concatenate([crossings(time, signal, level, rising=rising) for rising in (True, False)])
    return edge_offsets(times, edges)


def edge_time(time, signal, low, high, rising, after, fraction=0.2):
    """Time from fraction to 1 - fraction of the swing low..high, on the first edge
    in one direction after a time (20 to 80 % by default)."""
    if not high > low:
        raise ValueError(f"the high level {high:g} is not above the low level {low:g}")
    first, last = low + fraction * (high - low), low + (1 - fraction) * (high - low)
    if not rising:
        first, last = last, first
    starts = crossings(time, signal, first, rising)
    starts = starts[starts > after]
    if starts.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} edge after {after * 1e9:.3f} ns")
    ends = crossings(time, signal, last, rising)
    ends = ends[ends > starts[0]]
    if ends.size == 0:
        raise ValueError("the edge never completes its swing")
    return float(ends[0] - starts[0])


def sample_bytes(time, rxd, rclk, level, skew, after=None):
    """Bytes on rxd[0..7], sampled skew after each rising edge of rclk.

    Only rclk edges later than after count, when it is given. Returns a list
    of bit lists, rxd0 first."""
    if len(rxd) != 8:
        raise ValueError("rxd needs eight bits")
    edges = crossings(time, rclk, level, rising=True)
    edges = edges[edges + skew < time[-1]]
    if after is not None:
        edges = edges[edges > after]
    if len(edges) == 0:
        raise ValueError("rclk never rises")
    words = []
    for edge in edges:
        words.append([int(np.interp(edge + skew, time, bit) > level) for bit in rxd])
    return words


def streams(sent, received):
    sent = np.asarray(sent, dtype=np.int8)
    received = np.asarray(received, dtype=np.int8)
    if sent.size == 0 or received.size == 0:
        raise ValueError("nothing to compare")
    return sent, received


def errors_at(sent, received, offset, guard=0):
    """(errors, compared) with received[i] taken as sent[i + offset], guard bits left out at
    each end of the overlap; None where the overlap holds less than half the received stream."""
    lo = max(0, offset)
    hi = min(sent.size, offset + received.size)
    if hi - lo - 2 * guard < max(1, received.size // 2):
        return None
    a = sent[lo + guard:hi - guard]
    b = received[lo - offset + guard:hi - offset - guard]
    return int(np.count_nonzero(a != b)), int(a.size)


def compare(sent, received, guard=0):
    """Errors of received against sent at the best alignment.

    The received stream may start anywhere in the sent one (receive latency
    and byte rotation are unknown to the bench); every alignment of at least
    half the received stream is tried and the one with the fewest errors is
    kept. guard bits at each end of the overlap are not compared. Returns
    (errors, compared, offset)."""
    sent, received = streams(sent, received)
    best = None
    for offset in range(-received.size + 1, sent.size):
        found = errors_at(sent, received, offset, guard)
        if found is None:
            continue
        if best is None or found[0] < best[0] or (found[0] == best[0] and found[1] > best[1]):
            best = (*found, offset)
    if best is None:
        raise ValueError("streams too short to align")
    return best


def compare_at(sent, received, offset):
    """Errors of received against sent with received[i] taken as sent[i + offset].

    The alignment is the one that the logic locked, so a slip counts as errors. The
    overlap must hold at least half the received stream. Returns (errors, compared)."""
    sent, received = streams(sent, received)
    found = errors_at(sent, received, offset)
    if found is None:
        raise ValueError(f"at offset {offset} less than half of {received.size} bits overlap the sent stream")
    return found


def eye(time, voltage, bits, t_first, ui, threshold, phases=64, margin=1):
    """Eye height and width of a waveform that carries bits.

    bits[k] occupies [t_first + k*ui, t_first + (k+1)*ui). For each phase
    across the UI, the lowest one and the highest zero are found over all
    bits but the first and last margin. The width is the longest run of
    phases in which the ones stay above threshold and the zeros below, and
    the height is the opening at the middle of that run, where a centred
    strobe samples. An eye with no width has no height. Returns (height in
    volts, width in UI, the phase in UI at the middle of the run)."""
    bits = np.asarray(bits, dtype=np.int8)
    if bits.size < 2 * margin + 4 or not (np.any(bits == 1) and np.any(bits == 0)):
        raise ValueError("too few bits, or only one level, for an eye")
    if t_first < time[0] or t_first + bits.size * ui > time[-1] + 1e-15:
        raise ValueError("bits run outside the waveform")
    index = np.arange(margin, bits.size - margin)
    ones = index[bits[index] == 1]
    zeros = index[bits[index] == 0]
    grid = (np.arange(phases) + 0.5) / phases
    low_one = np.empty(phases)
    high_zero = np.empty(phases)
    for p, phase in enumerate(grid):
        low_one[p] = np.interp(t_first + (ones + phase) * ui, time, voltage).min()
        high_zero[p] = np.interp(t_first + (zeros + phase) * ui, time, voltage).max()
    inside = (low_one > threshold) & (high_zero < threshold)

    # longest run of open phases
    best, start = None, None
    for p in range(phases + 1):
        if p < phases and inside[p]:
            start = p if start is None else start
        elif start is not None:
            if best is None or p - start > best[1] - best[0]:
                best = (start, p)
            start = None
    if best is None:
        return 0.0, 0.0, 0.5
    left, right = best[0], best[1] - 1
    middle = (grid[left] + grid[right]) / 2
    height = np.interp(middle, grid, low_one - high_zero)
    return max(0.0, float(height)), (right - left + 1) / phases, float(middle)


def energy(time, supplies, t_start, t_stop):
    """Energy drawn from supplies between two times, in joules.

    supplies is a list of (volts, current) pairs, with the current of an
    ngspice voltage source, which is negative while the source delivers."""
    if t_start < time[0] or t_stop > time[-1] or t_stop <= t_start:
        raise ValueError("energy window outside the waveform")
    mask = (time >= t_start) & (time <= t_stop)
    total = 0.0
    for volts, current in supplies:
        power = -volts * current[mask]
        t = time[mask]
        total += float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(t)))
    return total
