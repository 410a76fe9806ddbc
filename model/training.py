"""Far-end training of the FFE: a coordinate search on the statistical eye height at
1e-12, which sends its requests through the logic's coefficient-update register."""

import functools
import itertools
import math
from dataclasses import dataclass, field

from bench import gen_driver

# driver limits: the first slice (22 units) always carries main, and the side taps
# take whole slices of the others
SIDE_WEIGHTS = gen_driver.WEIGHTS[1:]
SIDE_UNITS = sum(SIDE_WEIGHTS)
TAP_LIMIT = SIDE_UNITS

# a move is taken only when the eye grows by more than this, so that ties end the search
TIE = 0.1e-3
# the search stops here whether or not it has converged
MAX_STEPS = 64

DIRECTIONS = (("post", "increment"), ("post", "decrement"),
              ("pre", "increment"), ("pre", "decrement"))
OPPOSITE = {"increment": "decrement", "decrement": "increment"}


@dataclass
class Step:
    """One update request and what the logic and the far end made of it."""
    number: int
    request: dict
    npre: int
    npost: int
    status: dict
    height: float


@dataclass
class Training:
    steps: list = field(default_factory=list)
    converged: bool = False

    @property
    def final(self):
        return self.steps[-1].npre, self.steps[-1].npost

    @property
    def count(self):
        """Update requests after the preset load."""
        return len(self.steps) - 1

    @property
    def height(self):
        return self.steps[-1].height


@functools.cache
def formable():
    """Every (Npre, Npost) whose units the side slices make up exactly, each slice on one
    tap."""
    found = set()
    for taps in itertools.product(("main", "pre", "post"), repeat=len(SIDE_WEIGHTS)):
        found.add(tuple(sum(w for w, t in zip(SIDE_WEIGHTS, taps) if t == tap)
                        for tap in ("pre", "post")))
    return frozenset(found)


def legal(npre, npost):
    return (npre, npost) in formable()


def settings():
    """Every (Npre, Npost) that the driver takes, in order."""
    return sorted(formable())


def moved(setting, tap, direction):
    npre, npost = setting
    change = 1 if direction == "increment" else -1
    return (npre + change, npost) if tap == "pre" else (npre, npost + change)


def exhaustive(height):
    """Eye height of every setting, and the best setting (the lowest Npre, then Npost, on
    a tie)."""
    heights = {setting: height(*setting) for setting in settings()}
    for setting, value in heights.items():
        if not math.isfinite(value):
            raise ValueError(f"eye height at {setting} is {value}")
    best = max(sorted(heights), key=lambda setting: heights[setting])
    return heights, best


def adapt(height, logic, preset=0, limit=MAX_STEPS):
    """Train from a preset by one-unit requests, keeping a move that opens the eye.

    height(npre, npost) is the far end's eye height in volts. logic(requests) applies the
    requests in order from reset and returns the logic's state after each, a dict with
    npre, npost and status ({tap: 'updated', 'not_updated', 'minimum' or 'maximum'}).
    The first request loads the preset. Each direction in DIRECTIONS is followed while the
    eye grows; a move that closes it is taken back at once, and a setting already seen to
    be no better is not asked for again, nor a move the logic has refused there. The
    search has converged when a pass over every direction moves nothing; it stops after
    limit requests either way.
    """
    requests = [{"preset": preset}]
    state = logic(requests)[-1]
    current = (state["npre"], state["npost"])
    best = height(*current)
    training = Training([Step(0, requests[0], *current, state["status"], best)])
    seen = {current: best}
    refused = set()

    def send(request):
        requests.append(request)
        state = logic(requests)[-1]
        return (state["npre"], state["npost"]), state["status"]

    def record(request, setting, status, value):
        training.steps.append(Step(len(requests) - 1, request, *setting, status, value))

    improved = True
    while improved:
        improved = False
        for tap, direction in DIRECTIONS:
            while True:
                target = moved(current, tap, direction)
                if (current, tap, direction) in refused:
                    break
                if target in seen and seen[target] <= best + TIE:
                    break
                if len(requests) - 1 >= limit:
                    return training
                request = {tap: direction}
                setting, status = send(request)
                if status[tap] != "updated":
                    if setting != current:
                        raise RuntimeError(f"the logic refused {request} and still moved "
                                           f"{current} to {setting}")
                    refused.add((current, tap, direction))
                    record(request, setting, status, best)
                    break
                if setting != target:
                    raise RuntimeError(f"{request} at {current} gave {setting}, not {target}")
                value = height(*setting)
                seen[setting] = value
                record(request, setting, status, value)
                if value > best + TIE:
                    current, best, improved = setting, value, True
                    continue
                if len(requests) - 1 >= limit:
                    return training
                request = {tap: OPPOSITE[direction]}
                setting, status = send(request)
                if setting != current or status[tap] != "updated":
                    raise RuntimeError(f"{request} did not take the logic back to {current}")
                record(request, setting, status, best)
                break
    training.converged = True
    return training


def loss_pct(trained, best):
    """Eye height lost against the best setting, in percent of the best."""
    if not (math.isfinite(trained) and math.isfinite(best)) or best <= 0:
        raise ValueError(f"cannot compare a height of {trained} with a best of {best}")
    return 100 * (best - trained) / best


def plot(trainings, bests, path, title=None):
    """Eye height against step at each length, with each length's best setting dashed.
    trainings and bests map a label to a Training and to the best height in volts."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.6, 3.6), dpi=90)
    for index, (label, training) in enumerate(trainings.items()):
        colour = f"C{index}"
        axes.step([s.number for s in training.steps], [1e3 * s.height for s in training.steps],
                  where="post", color=colour, lw=1.2, label=label)
        axes.axhline(1e3 * bests[label], color=colour, lw=0.8, ls="--")
    axes.set_xlabel("update request")
    axes.set_ylabel("eye height at 1e-12 (mV)")
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(alpha=0.3)
    if title:
        axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    return path
