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
    steps: dict = dataclasses.field(default_factory=dict)   # unit step by variable, at the end
    annealed: float = math.nan                              # cost before the polish
    polish_evaluations: int = 0

    def evaluations_within(self, share=0.01, target=None):
        """Evaluations after which the best cost stayed within a share of
        target (the final cost by default); None if it never came there."""
        target = self.cost if target is None else target
        for evaluation, cost in self.trace:
            if cost - target <= share * abs(target):
                return evaluation
        return None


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
# Annealing with adaptive steps
#==============================================================================
# Steps after Corana, Marchesi, Martini and Ridella, "Minimizing multimodal
# functions of continuous variables with the simulated annealing algorithm"
# (ACM Transactions on Mathematical Software, 1987): each move changes one
# variable, and every few sweeps each variable's step is widened or narrowed
# to hold its own acceptance between 40 and 60%.

@dataclasses.dataclass
class Adaptive:
    """Counts of the adaptive annealer, cooling geometrically once a cycle."""
    evaluations: int
    sweeps: int = 10
    final_ratio: float = 1e-4
    probe_share: float = 0.02
    step_start: float = 0.25
    step_least: float = 1e-5
    spread: float = 2.0

    def probes(self):
        return max(10, int(self.evaluations * self.probe_share))

    def cycles(self, moving):
        return max(1, (self.evaluations - self.probes()) // (self.sweeps * moving))

    def cooling(self, moving):
        return self.final_ratio ** (1 / max(1, self.cycles(moving) - 1))


def adjusted_step(step, ratio, spread=2.0):
    """Corana's step update from one variable's acceptance ratio."""
    if ratio > 0.6:
        return step * (1 + spread * (ratio - 0.6) / 0.4)
    if ratio < 0.4:
        return step / (1 + spread * (0.4 - ratio) / 0.4)
    return step


def check_point(variables, start):
    names = {variable.name for variable in variables}
    unknown = sorted(set(start) - names)
    missing = sorted(names - set(start))
    if unknown or missing:
        raise ValueError("start point " + ", ".join(
            part for part in (unknown and f"has unknown {', '.join(unknown)}",
                              missing and f"lacks {', '.join(missing)}") if part))


def anneal_adaptive(cost, variables, start, schedule, seed):
    """Minimise cost(design) from start with one step a variable, fixed seed."""
    check_point(variables, start)
    if schedule.evaluations < 20:
        raise ValueError("the annealer needs at least 20 evaluations")
    random = np.random.default_rng(seed)
    moving = [variable for variable in variables
              if not variable.choices or variable.choices > 1]
    if not moving:
        raise ValueError("no variable to move")
    steps = np.array([0.0 if variable.choices else schedule.step_start for variable in moving])
    count = 0

    def evaluate(point):
        nonlocal count
        count += 1
        return cost(point)

    def moved(point, index, step):
        variable = moving[index]
        proposal = dict(point)
        if variable.choices:
            others = [choice for choice in range(variable.choices)
                      if choice != point[variable.name]]
            proposal[variable.name] = int(random.choice(others))
            return proposal
        unit = variable.to_unit(point[variable.name]) + random.uniform(-1, 1) * step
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
    for probe in range(schedule.probes() - 1):
        index = probe % len(moving)
        change = evaluate(moved(current, index, schedule.step_start)) - current_cost
        if np.isfinite(change) and change > 0:
            rises.append(change)
    temperature = (np.mean(rises) if rises else 1.0) / math.log(1 / 0.8)
    start_temperature = temperature

    accepted = 0
    cooling = schedule.cooling(len(moving))
    while count < schedule.evaluations:
        taken = np.zeros(len(moving))
        tried = np.zeros(len(moving))
        for _ in range(schedule.sweeps):
            for index in range(len(moving)):
                if count >= schedule.evaluations:
                    break
                proposal = moved(current, index, steps[index])
                proposal_cost = evaluate(proposal)
                tried[index] += 1
                change = proposal_cost - current_cost
                if change <= 0 or random.random() < math.exp(-change / temperature):
                    current, current_cost = proposal, proposal_cost
                    accepted += 1
                    taken[index] += 1
                    if current_cost < best_cost:
                        best, best_cost = dict(current), current_cost
                        trace.append((count, best_cost))
        for index, variable in enumerate(moving):
            if not variable.choices and tried[index]:
                steps[index] = min(1.0, max(schedule.step_least, adjusted_step(
                    steps[index], taken[index] / tried[index], schedule.spread)))
        temperature *= cooling
    steps = {variable.name: float(step) for variable, step in zip(moving, steps)
             if not variable.choices}
    return Result(best, best_cost, count, accepted, start_temperature, trace, steps)


#==============================================================================
# CMA-ES polish
#==============================================================================
# (mu/mu_w, lambda) CMA-ES after Hansen, "The CMA Evolution Strategy: A
# Tutorial" (2016), in unit space over the continuous variables, every choice
# variable held where start has it

def cma_polish(cost, variables, start, evaluations, seed, sigma=0.05, penalty=100.0):
    """Minimise cost(design) near start within a count of evaluations.

    A sample outside the unit box is scored at its nearest point inside plus
    penalty times its squared distance, so the search can sit on a bound.
    """
    check_point(variables, start)
    if evaluations < 1:
        raise ValueError("the polish needs at least one evaluation")
    continuous = [variable for variable in variables if not variable.choices]
    if not continuous:
        raise ValueError("no continuous variable to polish")
    random = np.random.default_rng(seed)
    size = len(continuous)

    def design(unit):
        point = dict(start)
        for variable, value in zip(continuous, unit):
            point[variable.name] = variable.from_unit(float(value))
        return point

    # Strategy parameters of the tutorial's table 1
    population = 4 + int(3 * math.log(size))
    parents = population // 2
    weights = math.log(parents + 0.5) - np.log(np.arange(1, parents + 1))
    weights /= weights.sum()
    mass = 1 / np.sum(weights ** 2)
    c_c = (4 + mass / size) / (size + 4 + 2 * mass / size)
    c_s = (mass + 2) / (size + mass + 5)
    c_1 = 2 / ((size + 1.3) ** 2 + mass)
    c_mu = min(1 - c_1, 2 * (mass - 2 + 1 / mass) / ((size + 2) ** 2 + mass))
    damping = 1 + 2 * max(0.0, math.sqrt((mass - 1) / (size + 1)) - 1) + c_s
    expected = math.sqrt(size) * (1 - 1 / (4 * size) + 1 / (21 * size ** 2))

    mean = np.array([variable.to_unit(start[variable.name]) for variable in continuous])
    covariance = np.eye(size)
    basis, scales = np.eye(size), np.ones(size)
    path_c, path_s = np.zeros(size), np.zeros(size)

    count = 1
    best_unit, best_cost = mean.copy(), cost(design(mean))
    trace = [(count, best_cost)]
    generation = 0
    while count < evaluations:
        lam = min(population, evaluations - count)
        steps = (random.standard_normal((population, size)) * scales) @ basis.T
        samples = mean + sigma * steps
        inside = np.clip(samples, 0, 1)
        scores = np.full(population, math.inf)
        for index in range(lam):
            value = cost(design(inside[index]))
            count += 1
            if np.isfinite(value) and value < best_cost:
                best_unit, best_cost = inside[index].copy(), value
                trace.append((count, best_cost))
            scores[index] = value + penalty * float(np.sum((samples[index] - inside[index]) ** 2))
        if lam < population:
            break
        order = np.argsort(scores)[:parents]
        previous = mean
        mean = weights @ samples[order]
        shift = (mean - previous) / sigma
        whitened = basis @ ((basis.T @ shift) / scales)
        path_s = (1 - c_s) * path_s + math.sqrt(c_s * (2 - c_s) * mass) * whitened
        generation += 1
        held = (np.linalg.norm(path_s) / math.sqrt(1 - (1 - c_s) ** (2 * generation))
                < (1.4 + 2 / (size + 1)) * expected)
        path_c = (1 - c_c) * path_c + held * math.sqrt(c_c * (2 - c_c) * mass) * shift
        chosen = steps[order]
        covariance = ((1 - c_1 - c_mu) * covariance
                      + c_1 * (np.outer(path_c, path_c)
                               + (not held) * c_c * (2 - c_c) * covariance)
                      + c_mu * (chosen.T * weights) @ chosen)
        sigma *= math.exp((c_s / damping) * (np.linalg.norm(path_s) / expected - 1))
        covariance = np.triu(covariance) + np.triu(covariance, 1).T
        values, basis = np.linalg.eigh(covariance)
        scales = np.sqrt(np.maximum(values, 1e-20))
    return Result(design(best_unit), best_cost, count, len(trace) - 1, 0.0, trace)


#==============================================================================
# Sizing search
#==============================================================================

@dataclasses.dataclass
class Search:
    """Adaptive annealing from a few starts, then CMA-ES polish of the best,
    in one count of evaluations."""
    evaluations: int
    polish_share: float = 0.3
    starts: int = 4
    sigma: float = 0.05

    def split(self):
        polish = int(round(self.evaluations * self.polish_share))
        return self.evaluations - polish, polish


def joined(results):
    """Trace of the best cost over results run one after another."""
    trace, offset = [], 0
    for result in results:
        for evaluation, value in result.trace:
            if not trace or value < trace[-1][1]:
                trace.append((offset + evaluation, value))
        offset += result.evaluations
    return trace


def search(cost, variables, start, plan, seed):
    """The sizing search: anneal_adaptive from start plan.starts times, each
    on its own stream of the seed, then cma_polish of the best, with one trace.

    The cost has basins far apart, and an
    annealing run settles on one early, so short runs beat one long one.
    """
    if plan.evaluations < 40 * plan.starts or plan.starts < 1:
        raise ValueError(f"the search needs at least one start and 40 evaluations a start, "
                         f"not {plan.evaluations} for {plan.starts}")
    if not 0 <= plan.polish_share < 1:
        raise ValueError(f"polish share {plan.polish_share} is not between 0 and 1")
    annealed, polish = plan.split()
    runs = []
    for number in range(plan.starts):
        share = annealed // plan.starts + (number < annealed % plan.starts)
        runs.append(anneal_adaptive(cost, variables, start, Adaptive(share), [seed, number]))
    first = min(runs, key=lambda result: result.cost)
    if polish > 0:
        runs.append(cma_polish(cost, variables, first.best, polish, seed, plan.sigma))
    last = min(runs, key=lambda result: result.cost)
    return Result(last.best, last.cost, sum(result.evaluations for result in runs),
                  sum(result.accepted for result in runs[:plan.starts]),
                  first.start_temperature, joined(runs), first.steps, first.cost,
                  polish if polish > 0 else 0)
