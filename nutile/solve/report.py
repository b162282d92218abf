"""What every solver model reports, and the error it raises when it cannot answer."""
from dataclasses import dataclass, asdict

from ortools.sat.python import cp_model


class SolveError(RuntimeError):
    pass


@dataclass
class SolveReport:
    model: str
    status: str
    objective: float
    bound: float
    wall_s: float
    variables: int
    constraints: int

    def as_dict(self):
        return asdict(self)


def solve(model: cp_model.CpModel, name: str, time_limit: float, workers: int = 1,
          seed: int = 0, assumptions: dict | None = None) -> tuple[cp_model.CpSolver, SolveReport]:
    """Solve deterministically (fixed seed, fixed worker count) and report; anything but
    OPTIMAL/FEASIBLE is an error that names the model. Constraints guarded by assumption
    literals ({index: name}) are named in the error when they make the model infeasible."""
    s = cp_model.CpSolver()
    # the limit is in CP-SAT's deterministic time, so a run that stops at its limit still gives
    # the same answer on every machine (same inputs -> same GDS); wall time only guards hangs
    s.parameters.max_deterministic_time = time_limit
    s.parameters.max_time_in_seconds = 20 * time_limit
    s.parameters.num_workers = workers
    s.parameters.random_seed = seed
    st = s.Solve(model)
    proto = model.Proto()
    rep = SolveReport(name, s.StatusName(st), s.ObjectiveValue() if st in (cp_model.OPTIMAL, cp_model.FEASIBLE) else float("nan"),
                      s.BestObjectiveBound(), round(s.WallTime(), 3), len(proto.variables), len(proto.constraints))
    if st == cp_model.INFEASIBLE:
        core = [assumptions[i] for i in s.SufficientAssumptionsForInfeasibility() if i in (assumptions or {})]
        why = f"; failing constraint set: {', '.join(core)}" if core else ""
        raise SolveError(f"{name}: INFEASIBLE ({rep.variables} variables, {rep.constraints} constraints){why}")
    if st not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise SolveError(f"{name}: no solution within {time_limit} s (status {rep.status})")
    return s, rep
