from numberbank.characterise.ngspice import CharacteriseError

# pass limits
SETTLED = 0.1
PUSH_OUT = 0.1
GLITCH = 0.1
STANDING_CURRENT = 1e-7

# search grid
ROUNDS = 3
POINTS = 9


def away(volts, vdd, high):
    """How far a node is from a rail, as a share of the supply."""
    return (vdd - volts if high else volts) / vdd


def settled(final, vdd, high, what):
    """Raise unless the node ended within SETTLED of the rail it was meant to reach."""
    if away(final, vdd, high) > SETTLED:
        raise CharacteriseError(f"{what}: ends {100 * away(final, vdd, high):.3g} % of the supply away from {'vdd' if high else 'ground'}")


def edge(values, tag, event, start, end, vdd, rising):
    """(delay, transition) of an output edge that an input edge centred at event caused, within the window start to end."""
    what = f"{tag} edge"
    settled(values[f"{tag}_final"], vdd, rising, what)
    middle, lower, upper = (values[f"{tag}_{name}"] for name in ("middle", "lower", "upper"))
    if not all(start <= time <= end for time in (middle, lower, upper)):
        raise CharacteriseError(f"{what}: a threshold crossing lies outside its window")
    first, last = (lower, upper) if rising else (upper, lower)
    if not first < middle < last:
        raise CharacteriseError(f"{what}: the 20, 50 and 80 % crossings are out of order")
    return middle - event, last - first


def delivered(values, tag, supply, start, end):
    """The charge that a source delivered between start and end, less its standing current."""
    standing = values[f"{tag}_{supply}_end"]
    if abs(standing) > STANDING_CURRENT:
        raise CharacteriseError(f"{tag}: {supply} still draws {standing:.3g} A at the end of its window")
    return -(values[f"{tag}_{supply}"] - standing * (end - start))


def energy(values, tag, start, end, vdd, load=0.0):
    """Energy taken from the supplies for one edge, as the mean of what vdd gives and ground takes back, less the load's share."""
    drawn = vdd * (delivered(values, tag, "vdd", start, end) - delivered(values, tag, "vss", start, end)) / 2
    return drawn - load * vdd ** 2 / 2


def capacitance(values, tag, start, end, vdd, rising):
    """Charge over swing of an input's own edge."""
    charge = delivered(values, tag, "input", start, end)
    if (charge > 0) != rising:
        raise CharacteriseError(f"{tag}: the input's charge has the wrong sign for a {'rising' if rising else 'falling'} edge")
    return abs(charge) / vdd


def leakage(power, levels, expected, vdd, what):
    """Static power of one state, once every output is seen to hold its level."""
    for pin, volts in levels.items():
        settled(volts, vdd, expected[pin], f"{what}, output {pin}")
    if power <= 0:
        raise CharacteriseError(f"{what}: static power of {power:.3g} W is not positive")
    return power


def pushed_out(delay, reference):
    """Whether a delay is later than the reference by more than PUSH_OUT."""
    return delay is None or delay > (1 + PUSH_OUT) * reference


def glitched(extreme, vdd, high):
    """Whether a node meant to stay at a rail moved away from it by more than GLITCH of the swing."""
    return away(extreme, vdd, high) > GLITCH


def taken_in_time(values, events, vdd, rising, what):
    """For runs 1 on, whether the output reached its new level no more than PUSH_OUT later than in run 0, the reference.

    Run k printed g<k>_middle, its output's 50 % crossing after the edge at events[k] (None where there was none),
    and g<k>_final, its output at the end.
    """
    results = []
    for k, event in enumerate(events):
        middle, final = values[f"g{k}_middle"], values[f"g{k}_final"]
        delay = None if middle is None else middle - event
        taken = delay is not None and away(final, vdd, rising) <= SETTLED
        if k == 0:
            if not taken:
                raise CharacteriseError(f"{what}: the reference run does not switch")
            reference = delay
        else:
            results.append(taken and not pushed_out(delay, reference))
    return results


def kept(values, count, vdd, high):
    """For each run, whether the output kept its level, ending there and moving away by no more than GLITCH.

    Run k printed g<k>_extreme, the output's furthest excursion from its level, and g<k>_final, its output at the end.
    """
    return [away(values[f"g{k}_final"], vdd, high) <= SETTLED and not glitched(values[f"g{k}_extreme"], vdd, high) for k in range(count)]


def greatest(values, what):
    if not values:
        raise CharacteriseError(f"{what}: nothing was measured")
    return max(values)


def mean(values, what):
    if not values:
        raise CharacteriseError(f"{what}: nothing was measured")
    return sum(values) / len(values)


def search(trial, low, high, what, floor=False, rounds=ROUNDS, points=POINTS):
    """The least time at which trial passes, on a grid of (high - low) / (points + 1) ** rounds, rounded up.

    trial takes a list of times and gives whether the cell passed at each; it fails below the boundary and passes above.
    With floor, a pass at low is allowed and low is the result.
    """
    times = [low, *(low + (high - low) * k / (points + 1) for k in range(1, points + 1)), high]
    for count in range(rounds):
        results = trial(times)
        if len(results) != len(times):
            raise CharacteriseError(f"{what}: {len(results)} results for {len(times)} trials")
        if count == 0:
            if not results[-1]:
                raise CharacteriseError(f"{what}: fails even at {high * 1e9:.4g} ns, the end of the search")
            if results[0]:
                if floor:
                    return low
                raise CharacteriseError(f"{what}: passes already at {low * 1e9:.4g} ns, the start of the search")
        failing = [time for time, passed in zip(times, results) if not passed]
        low = max(failing, default=low)
        high = min([time for time, passed in zip(times, results) if passed and time > low], default=high)
        times = [low + (high - low) * k / (points + 1) for k in range(1, points + 1)]
    return high
