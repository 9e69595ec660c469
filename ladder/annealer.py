#------------------------------------------------------------------------------
# annealer.py   Simulated annealing over named variables
#------------------------------------------------------------------------------

import dataclasses
import math

import numpy as np


@dataclasses.dataclass
class Variable:
    name: str
    low: float
    high: float
    log: bool = True
    choices: int = 0

    def to_unit(self, value):
        if self.choices:
            return value
        if self.log:
            return math.log(value / self.low) / math.log(self.high / self.low)
        return (value - self.low) / (self.high - self.low)

    def from_unit(self, unit):
        if self.choices:
            return unit
        if self.log:
            return self.low * (self.high / self.low) ** unit
        return self.low + unit * (self.high - self.low)


@dataclasses.dataclass
class Schedule:
    """Geometric cooling: T = a T and N = b N at each stage, within a count."""
    evaluations: int
    stages: int = 60
    growth: float = 1.04
    final_ratio: float = 1e-4
    probe_share: float = 0.02
    step_start: float = 0.25
    step_end: float = 0.004

    def lengths(self):
        budget = self.evaluations - self.probes()
        weights = self.growth ** np.arange(self.stages)
        lengths = np.maximum(1, np.floor(budget * weights / weights.sum())).astype(int)
        lengths[-1] += budget - lengths.sum()
        return lengths

    def probes(self):
        return max(10, int(self.evaluations * self.probe_share))

    def cooling(self):
        return self.final_ratio ** (1 / max(1, self.stages - 1))


@dataclasses.dataclass
class Result:
    best: dict
    cost: float
    evaluations: int
    accepted: int
    start_temperature: float
    trace: list = dataclasses.field(default_factory=list)   # (evaluation, best cost)

    def evaluations_within(self, share=0.01):
        """Evaluations after which the best cost stayed within a share of the final."""
        for evaluation, cost in self.trace:
            if abs(cost - self.cost) <= share * abs(self.cost):
                return evaluation
        return self.evaluations


def anneal(cost, variables, start, schedule, seed):
    """Minimise cost(design) over the variables from start, with a fixed seed."""
    if schedule.evaluations < 20:
        raise ValueError("the annealer needs at least 20 evaluations")
    random = np.random.default_rng(seed)
    count = 0

    def evaluate(point):
        nonlocal count
        count += 1
        return cost(point)

    def neighbour(point, step):
        proposal = dict(point)
        moves = 1 + int(random.random() < 0.3) * 2
        picks = random.choice(len(variables), size=min(moves, len(variables)), replace=False)
        for index in picks:
            variable = variables[index]
            if variable.choices:
                others = [choice for choice in range(variable.choices)
                          if choice != point[variable.name]]
                if others:
                    proposal[variable.name] = int(random.choice(others))
                continue
            unit = variable.to_unit(point[variable.name]) + random.normal(0, step)
            unit = abs(unit) % 2
            unit = 2 - unit if unit > 1 else unit
            proposal[variable.name] = variable.from_unit(unit)
        return proposal

    current = dict(start)
    current_cost = evaluate(current)
    best, best_cost = dict(current), current_cost
    trace = [(count, best_cost)]

    # Starting temperature: 80% acceptance of the uphill probes
    rises = []
    for _ in range(schedule.probes() - 1):
        probe = neighbour(current, schedule.step_start)
        change = evaluate(probe) - current_cost
        if np.isfinite(change) and change > 0:
            rises.append(change)
    temperature = (np.mean(rises) if rises else 1.0) / math.log(1 / 0.8)
    start_temperature = temperature

    accepted = 0
    lengths = schedule.lengths()
    cooling = schedule.cooling()
    for stage, length in enumerate(lengths):
        fraction = stage / max(1, len(lengths) - 1)
        step = schedule.step_start * (schedule.step_end / schedule.step_start) ** fraction
        for _ in range(length):
            proposal = neighbour(current, step)
            proposal_cost = evaluate(proposal)
            change = proposal_cost - current_cost
            if change <= 0 or random.random() < math.exp(-change / temperature):
                current, current_cost = proposal, proposal_cost
                accepted += 1
                if current_cost < best_cost:
                    best, best_cost = dict(current), current_cost
                    trace.append((count, best_cost))
        temperature *= cooling
    return Result(best, best_cost, count, accepted, start_temperature, trace)


#==============================================================================
# Local polish
#==============================================================================

def polish(cost, variables, start, evaluations, step_start=0.02, step_end=5e-4):
    """Coordinate pattern search in unit space from start, within a count.

    Each continuous variable in turn is tried one step up and one down, and
    the step halves once a whole round finds nothing better.
    """
    count = 0
    current = dict(start)
    current_cost = cost(current)
    count += 1
    trace = [(count, current_cost)]
    step = step_start
    continuous = [variable for variable in variables if not variable.choices]
    while step >= step_end and count < evaluations:
        improved = False
        for variable in continuous:
            for sign in (1, -1):
                if count >= evaluations:
                    break
                unit = variable.to_unit(current[variable.name]) + sign * step
                if not 0 <= unit <= 1:
                    continue
                proposal = dict(current, **{variable.name: variable.from_unit(unit)})
                proposal_cost = cost(proposal)
                count += 1
                if proposal_cost < current_cost:
                    current, current_cost = proposal, proposal_cost
                    trace.append((count, current_cost))
                    improved = True
                    break
        if not improved:
            step /= 2
    return Result(current, current_cost, count, len(trace) - 1, 0.0, trace)
