"""Comparing a report written again in CI with the committed one (used by the tests; kept out of
nutile.provenance so that the report generators' hashed sources stay as they were)."""
from nutile.provenance import BEGIN, ProvenanceError, written


def compare(fresh: str, committed: str, report: str) -> None:
    """The text above the provenance block and the hash must be equal (the commit line may
    differ). Raises ProvenanceError naming the first line that differs."""
    if written(fresh) != written(committed):
        raise ProvenanceError(f"{report}: the fresh run's sources and inputs differ from the committed report's")
    a, b = (x[:x.index(BEGIN)].splitlines() for x in (fresh, committed))
    for k, (x, y) in enumerate(zip(a, b), 1):
        if x != y:
            raise ProvenanceError(f"{report}: line {k} differs from a fresh run:\n  committed: {y}\n  fresh:     {x}")
    if len(a) != len(b):
        raise ProvenanceError(f"{report}: {len(b)} lines committed, {len(a)} in a fresh run")
