CODES = 64


class FigureError(ValueError):
    pass


def unwrapped(codes):
    """Interpolator codes as a running position in steps, each move taken the short way round."""
    if not codes:
        raise FigureError("no interpolator codes")
    position = [0]
    for before, after in zip(codes, codes[1:]):
        if not (0 <= before < CODES and 0 <= after < CODES):
            raise FigureError(f"interpolator code out of range: {before} or {after}")
        position.append(position[-1] + (after - before + CODES // 2) % CODES - CODES // 2)
    return position


def response_cycles(reference, stepped, at):
    """Cycles from the link cycle at which the phase stepped to the first code that differs from
    the reference run's; the two runs must agree on every code before it."""
    if at < 0 or at >= len(reference) or len(stepped) > len(reference):
        raise FigureError(f"step at cycle {at} lies outside the runs")
    if stepped[:at] != reference[:at]:
        first = next(index for index, (one, two) in enumerate(zip(reference, stepped)) if one != two)
        raise FigureError(f"the runs differ at cycle {first}, before the step at {at}")
    for index in range(at, len(stepped)):
        if stepped[index] != reference[index]:
            return index - at
    raise FigureError(f"no code moved within {len(stepped) - at} cycles of the step at {at}")


def loop_latency(reference, runs):
    """The least response over the stepped runs, given as (cycle of the step, codes)."""
    if not runs:
        raise FigureError("no stepped runs")
    return min(response_cycles(reference, codes, at) for at, codes in runs)


def slew(codes, begin):
    """Steps a cycle from cycle begin to the end of the codes."""
    position = unwrapped(codes)
    cycles = len(codes) - 1 - begin
    if begin < 0 or cycles < 1:
        raise FigureError(f"no cycles to judge after cycle {begin} of {len(codes)}")
    return (position[-1] - position[begin]) / cycles
