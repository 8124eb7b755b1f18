import ast
import re
from fnmatch import fnmatchcase
from pathlib import Path

from lutrim.errors import DataError

CHECKS = ("lock", "logic", "liberty", "arcs", "reference", "spec", "rebuilt", "goals", "faults")
OPEN = ("not built yet", "not characterised yet", "tool:")
LISTED = "listed miss:"

# a test as pytest names it, from the checkout (tests/test_paths.py::test_name)
NODE = re.compile(r"(?<![\w./-])[\w./-]+\.py(?:::\w+)+")
# a measured number with its unit or a percentage (411.1 ps, 3.0%, 1.04 V)
FIGURE = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?\s?"
                    r"(?:%|(?:[fpnuµmkMG]?(?:s|m|V|A|F|W|Hz|ohm|Ω)|°C|K)(?!\w))")


def numbered(path, what):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{what} {path} is missing")
    return [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]


def read(path):
    rows = []
    for number, line in numbered(path, "pending list"):
        key, reason = (line.split(None, 1) + [""])[:2]
        rows.append((number, key, reason.strip()))
    return rows


def gates(folder):
    path = Path(folder) / "gates"
    found = []
    for number, line in numbered(path, "gates list"):
        if line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or ":" not in parts[0]:
            raise DataError(f"{path}:{number}: a gate is a key pattern and its reason, not {line!r}")
        found.append((parts[0], parts[1].strip()))
    if not found:
        raise DataError(f"{path} lists no gate")
    return found


def configurations(folder):
    return sorted(path.name.removesuffix(".toml") for path in Path(folder).glob("*.toml")
                  if not path.name.endswith(".limits.toml"))


def matches(pattern, name):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def tokens(pattern):
    # fnmatch's own reading, where a [ with no closing ] is a plain character
    found, start = [], 0
    while start < len(pattern):
        end = start + 1
        if pattern[start] == "[":
            close = start + 1 + (pattern[start + 1:start + 2] == "!")
            close += pattern[close:close + 1] == "]"
            close = pattern.find("]", close)
            end = close + 1 if close >= 0 else end
        found.append(pattern[start:end])
        start = end
    return found


def overlap(key, gate):
    key, gate = list(key), tokens(gate)
    seen, todo = set(), [(0, 0)]
    while todo:
        state = todo.pop()
        if state in seen:
            continue
        seen.add(state)
        i, j = state
        if i == len(key) and j == len(gate):
            return True
        here = key[i] if i < len(key) else None
        there = gate[j] if j < len(gate) else None
        if here == "*":
            todo.append((i + 1, j))
            if there not in (None, "*"):
                todo.append((i, j + 1))
        if there == "*":
            todo.append((i, j + 1))
            if here not in (None, "*"):
                todo.append((i + 1, j))
        if here not in (None, "*") and there not in (None, "*") and fnmatchcase(here, there):
            todo.append((i + 1, j + 1))
    return False


def gated(key, pattern):
    if fnmatchcase(key, pattern):
        return True
    if key.startswith("lutrim:"):
        return False

    # Sign-off reads a row's * as any text, and a row with no item covers every item of its check.
    # Matching only the row's own text would let NAME:spec or NAME:spec:* stand over held-out rows.
    name, check, item = (key.split(":", 2) + [None, None])[:3]
    gate_name, gate_check, gate_item = (pattern.split(":", 2) + [None, None])[:3]
    if check is None or gate_check is None or not fnmatchcase(check, gate_check):
        return False
    if not overlap(name, gate_name):
        return False
    if not item:
        return True
    return gate_item is not None and overlap(item, gate_item)


def fault(key, reason, gate_list, names):
    if not reason:
        return "a row is a KEY and a reason"
    name, check = (key.split(":", 2) + [""])[:2]

    for pattern, why in gate_list:
        if gated(key, pattern):
            return f"an accuracy gate ({pattern}, {why}) may never be pending"

    if not check:
        return "the key is neither lutrim:PART nor NAME:CHECK[:ITEM]"
    if reason.startswith(LISTED):
        if name != "lutrim":
            return "a listed miss stands under our own key, lutrim:PART"
        return listed_fault(reason)
    if name == "lutrim":
        if reason.startswith(OPEN):
            return None
        return ("a project row is a part not built yet or not characterised yet, a tool: "
                "row, or a listed miss: with its measured figure and its test")
    if not any(matches(name, known) for known in names):
        return f"no sign-off configuration {name}.toml"
    if check not in CHECKS:
        return f"{check} is not a sign-off check ({', '.join(CHECKS)})"
    return None


def listed_fault(reason):
    tests = NODE.findall(reason)
    if len(tests) != 1:
        return ("a listed miss: names exactly one test, which stays in as a strict expected "
                "failure (tests/FILE.py::TEST)")
    if not FIGURE.search(NODE.sub("", reason)):
        return "a listed miss: gives its measured figure, a number with its unit or %"
    return None


def expected_failures(tests):
    """The strict expected failures of a tests folder, named as pytest names them from
    the folder's parent (tests/test_paths.py::test_name)."""
    tests = Path(tests)
    if not tests.is_dir():
        raise DataError(f"tests folder {tests} is missing")
    found = []
    for path in sorted({*tests.rglob("test_*.py"), *tests.rglob("*_test.py")}):
        try:
            tree = ast.parse(path.read_bytes(), str(path))
        except (SyntaxError, ValueError) as error:
            raise DataError(f"{path} cannot be read for its expected failures: "
                            f"{error}") from None
        prefix = path.relative_to(tests.parent).as_posix()
        found += [f"{prefix}::{name}" for name in strict_tests(tree.body)]
    return found


def strict_tests(body, outer=""):
    for node in body:
        if isinstance(node, ast.ClassDef):
            yield from strict_tests(node.body, f"{outer}{node.name}::")
        elif isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            # a mark on one case of parametrize (pytest.param(..., marks=...)) counts too
            if any(strict_xfail(part) for decorator in node.decorator_list
                   for part in ast.walk(decorator)):
                yield outer + node.name


def strict_xfail(node):
    if not isinstance(node, ast.Call) or not isinstance(node.func, ast.Attribute):
        return False
    if node.func.attr != "xfail" or not isinstance(node.func.value, ast.Attribute) \
            or node.func.value.attr != "mark":
        return False
    return any(keyword.arg == "strict" and isinstance(keyword.value, ast.Constant)
               and keyword.value.value is True for keyword in node.keywords)


def check(path, tests):
    """The rows of a pending list, each of which may stand, with every strict expected
    failure in the tests folder named by exactly one listed miss."""
    path = Path(path)
    rows = read(path)
    gate_list = gates(path.parent)
    names = configurations(path.parent)
    failures = expected_failures(tests)

    bad = [(number, key, reason, fault(key, reason, gate_list, names)) for number, key, reason in rows]
    named = {}
    for number, key, reason in rows:
        found = NODE.findall(reason)
        if not (key.startswith("lutrim:") and reason.startswith(LISTED)) or len(found) != 1:
            continue
        if found[0] not in failures:
            why = f"{found[0]} is no strict expected failure in {tests}"
        elif found[0] in named:
            why = f"{found[0]} is named by line {named[found[0]]} too"
        else:
            named[found[0]] = number
            continue
        bad.append((number, key, reason, why))
    bad = sorted(row for row in bad if row[3])
    unlisted = [test for test in failures if test not in named]
    parts = []
    if bad:
        parts.append(f"{path} holds rows that may not be pending:\n" + "\n".join(
            f"  line {n}: {k}  {r}\n    {why}" for n, k, r, why in bad))
    if unlisted:
        parts.append(f"{path} lacks a listed miss: row for these strict expected failures "
                     f"of {tests}:\n" + "\n".join(f"  {test}" for test in unlisted))
    if parts:
        raise DataError("\n".join(parts))
    return rows


def left_out(path, configuration, corner, records):
    """Rows that a left-out cell needs: sign-off's key of its library entry, with the
    measured error of its worst centre in the reason. records holds (cell, worst centre)
    pairs; the cells whose row is missing are named with their error."""
    rows = {key: reason for _, key, reason in read(path)}
    missing = []
    for cell, worst in records:
        key = f"{configuration}:liberty:{cell}/{corner}/present"
        error = f"{worst['error_ps']:.2f} ps"
        if error not in rows.get(key, ""):
            missing.append(f"  {key}  left out: {worst['table']} of the {worst['group']} "
                           f"group at the centre ({worst['transition']:g} ns, "
                           f"{worst['load']:g} pF) is {error} "
                           f"({worst['error_pct']:.1f}%) from ngspice")
    if missing:
        raise DataError(f"{path} lacks the rows of cells left out of the {corner} library, "
                        f"each with its measured error:\n" + "\n".join(missing))
    return len(records)
