"""Damage done by the tests to a copy of a Liberty text (a wrong table planted to see a check
catch it). Nothing of this lives in nutile/: the product only reads and writes Liberty."""
import re

from nutile.views.liberty import _block, num


def _spans(text: str, pattern: str, start: int = 0, end: int | None = None) -> list[tuple[int, int]]:
    """(open brace, after close brace) of every group headed by `pattern` in text[start:end]."""
    end = len(text) if end is None else end
    out = []
    for m in re.compile(pattern).finditer(text, start, end):
        _, after = _block(text, m.end())
        out.append((text.index("{", m.end()), after))
    return out


def scale_table(text: str, cell: str, pin: str, related: str, kind: str, factor: float) -> str:
    """`text` with every value of table `kind` of the first timing group related_pin -> pin that
    has one multiplied by `factor` (the table read_table returns for these arguments)."""
    (cs, ce), = _spans(text, rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)")
    (ps, pe), = _spans(text, rf"\bpin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)", cs, ce)
    for ts, te in _spans(text, r"\btiming\s*\(\s*\)", ps, pe):
        if re.search(rf'related_pin\s*:\s*"?{re.escape(related)}"?\s*;', text[ts:te]):
            found = _spans(text, rf"\b{kind}\s*\([^)]*\)", ts, te)
            if not found:
                continue
            (ks, ke), = found
            vm = re.search(r"values\s*\((.*?)\)\s*;", text[ks:ke], re.S)
            a, b = ks + vm.start(1), ks + vm.end(1)
            new = re.sub(r'"([^"]+)"',
                         lambda m: '"' + ", ".join(num(float(v) * factor) for v in m.group(1).split(",")) + '"',
                         text[a:b])
            return text[:a] + new + text[b:]
    raise KeyError(f"{cell}/{pin}: no {kind} related to {related}")
