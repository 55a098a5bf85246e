"""The ngspice step reference of a tree: its ladders, run branch by branch,
and the delay at each node that the benches judge the model against.

The ideal step holds the root, so the branches that leave it do not load
one another, and each runs in a deck of its own, whose window and time
step follow its own time constant rather than the slowest branch's.

On a node that switches on a wave front, the 50% delay of a pi ladder
falls towards the line's time of flight only as n^(-2/3): the front of
an LC ladder spreads over about n^(1/3) sections, so its crossing moves by
a share of the time of flight that falls as n^(-2/3). A ladder marked
extrapolated runs at n and 2n sections with the same time step, and the
reference is the limit of that sequence, (2^(2/3) d_2n - d_n) / (2^(2/3)
- 1). Elsewhere it moves the delay from d_2n by 1.70 times the pair's
difference, and where the ladder rings behind the front the pair need not
agree: the benches settle every judged figure against a finer ladder."""
from dataclasses import dataclass
from functools import cached_property

from jiffywire.spice.decks import step_deck
from jiffywire.spice.runner import SpiceError
from jiffywire.tree import root_branches

ORDER = 2.0 / 3.0


class LadderError(SpiceError):
    pass


@dataclass(frozen=True)
class Ladder:
    """pi sections per piece, steps of each branch's own window at the most,
    and whether the delay is extrapolated from n and 2n sections."""

    sections: int
    time_steps: int
    extrapolated: bool = False

    def finer(self):
        """Twice the sections and twice the steps: the ladder that settles this one."""
        return Ladder(2 * self.sections, 2 * self.time_steps, self.extrapolated)

    def describe(self):
        if self.extrapolated:
            return (f"{self.sections} and {2 * self.sections} sections extrapolated, "
                    f"{self.time_steps} steps")
        return f"{self.sections} sections and {self.time_steps} steps"


def extrapolate(coarse, fine, order=ORDER):
    """The limit of a sequence whose error falls as n^-order, from its values
    at n and 2n."""
    gain = 2.0 ** order
    return (gain * fine - coarse) / (gain - 1.0)


@dataclass(frozen=True)
class Reference:
    """The step decks of one tree at one technology and geometry, and the
    delay of every node from their values."""

    tree: object
    tech: object
    ladder: Ladder
    shift: tuple = (0.0, 0.0, 0.0)

    @cached_property
    def decks(self):
        counts = ((self.ladder.sections, 2 * self.ladder.sections) if self.ladder.extrapolated
                  else (self.ladder.sections,))
        return [step_deck(branch, self.tech, sections, self.ladder.time_steps, self.shift)
                for branch in root_branches(self.tree) for sections in counts]

    def delays(self, values):
        """Every node's delay (s) from the values of `decks`, in their order;
        a node without a delay fails."""
        decks = self.decks
        if len(values) != len(decks):
            raise LadderError(f"{self.tree.name}: {len(values)} runs for {len(decks)} decks")
        per_branch = 2 if self.ladder.extrapolated else 1
        found = {}
        for first in range(0, len(decks), per_branch):
            runs = values[first:first + per_branch]
            deck = decks[first]
            missing = [node for node in deck.nodes
                       if any(node not in run.get("delay", {}) for run in runs)]
            if missing:
                raise LadderError(f"deck {deck.name} gave no delay at " + ", ".join(missing))
            for node in deck.nodes:
                found[node] = (extrapolate(runs[0]["delay"][node], runs[1]["delay"][node])
                               if self.ladder.extrapolated else runs[0]["delay"][node])
        missing = [node for node in self.tree.nodes() if node not in found]
        if missing:
            raise LadderError(f"{self.tree.name}: no branch holds " + ", ".join(missing))
        return {node: found[node] for node in self.tree.nodes()}
