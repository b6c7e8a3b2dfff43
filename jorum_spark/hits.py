"""Hit decisions of the channel against the charge that it was given"""

import dataclasses

ELECTRON = 1.602176634e-19
THRESHOLD_E = 2000
WINDOW = 200e-9
LONGEST_HIT = 1e-6


@dataclasses.dataclass(frozen=True)
class Event:
    time: float
    charge_e: float
    source: str

    @property
    def wants_hit(self):
        return self.charge_e >= THRESHOLD_E


@dataclasses.dataclass
class Score:
    misses: int = 0
    false_hits: int = 0
    long_hits: int = 0
    hits: int = 0
    events: int = 0

    @property
    def errors(self):
        return self.misses + self.false_hits + self.long_hits

    def add(self, other):
        for field in dataclasses.fields(self):
            setattr(self, field.name, getattr(self, field.name) + getattr(other, field.name))


def charge_events(time, current, level=5e-9, source="detector"):
    """An Event for each pulse of current above level, with its charge from the whole pulse."""
    events, start, charge = [], None, 0.0
    for index in range(1, len(time)):
        area = 0.5 * (current[index] + current[index - 1]) * (time[index] - time[index - 1])
        if start is None and current[index] > level:
            start, charge = time[index - 1], 0.0
        if start is not None:
            charge += area
            if current[index] <= level:
                events.append(Event(start, charge / ELECTRON, source))
                start = None
    if start is not None:
        raise ValueError("a charge pulse is still flowing at the end of the run")
    return events


def ambiguous(events, margin=0.25):
    """Events too near the threshold to have an expected decision.

    The charge is rounded to the electron first, so a pulse of exactly 1500 or 2500 e- that the
    integration reads a fraction of an electron inside the margin still counts as outside it.
    """
    return [event for event in events if abs(round(event.charge_e) - THRESHOLD_E) < margin * THRESHOLD_E]


def score(events, hits):
    """Compare hits, as (rise, fall) times, with events.

    A hit that rises within WINDOW after an event that wants one answers it; every other
    hit is false. A hit still high after LONGEST_HIT, or at the end, is counted as long.
    """
    result = Score(hits=len(hits), events=len(events))
    answered = set()
    for event in events:
        inside = [hit for hit in hits if event.time <= hit[0] <= event.time + WINDOW]
        if event.wants_hit:
            if inside:
                answered.add(inside[0])
            else:
                result.misses += 1
    result.false_hits = sum(hit not in answered for hit in hits)
    result.long_hits = sum(fall is None or fall - rise > LONGEST_HIT for rise, fall in hits)
    return result
