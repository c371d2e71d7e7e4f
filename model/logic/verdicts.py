import json
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field


class Miss(Exception):
    """A case that ends early with a verdict."""


class ResultError(RuntimeError):
    """A bench run that gave no usable verdict."""


@dataclass
class Verdict:
    case: str
    reasons: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.reasons

    def fail(self, reason):
        self.reasons.append(reason)

    def check(self, condition, reason):
        if not condition:
            self.reasons.append(reason)
        return bool(condition)

    def equal(self, seen, wanted, what):
        return self.check(seen == wanted, f"{what} is {seen}, expected {wanted}")

    def within(self, seen, low, high, what):
        return self.check(low <= seen <= high, f"{what} is {seen}, expected {low} to {high}")

    def entry(self):
        return {"case": self.case, "passed": self.passed, "reasons": list(self.reasons), "figures": dict(self.figures)}


def count_unknown(text):
    """Positions of X and Z in a bit string as the simulator prints it."""
    if not text or any(c not in "01xXzZuUwW-" for c in text):
        raise ResultError(f"{text!r} is not a bit string")
    return [index for index, c in enumerate(text) if c not in "01"]


def read_results(path):
    """Test name to passed (True or False) from a cocotb xUnit results file."""
    try:
        tree = ElementTree.parse(path)
    except FileNotFoundError:
        raise ResultError(f"no results file {path}") from None
    except ElementTree.ParseError as error:
        raise ResultError(f"results file {path} is garbled: {error}") from None
    results = {}
    for testcase in tree.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise ResultError(f"a test case in {path} has no name")
        if name in results:
            raise ResultError(f"test case {name} appears twice in {path}")
        results[name] = testcase.find("failure") is None and testcase.find("error") is None \
            and testcase.find("skipped") is None
    if not results:
        raise ResultError(f"results file {path} holds no test case")
    return results


def read_verdicts(path):
    """Case name to entry from the verdict lines the cases write."""
    try:
        lines = open(path).read().splitlines()
    except FileNotFoundError:
        raise ResultError(f"no verdict file {path}") from None
    verdicts = {}
    for number, line in enumerate(lines, 1):
        try:
            entry = json.loads(line)
            name = entry["case"]
            passed = entry["passed"]
            reasons = entry["reasons"]
        except (ValueError, KeyError, TypeError):
            raise ResultError(f"verdict line {number} of {path} is garbled") from None
        if not isinstance(passed, bool) or not isinstance(reasons, list) or passed == bool(reasons):
            raise ResultError(f"verdict line {number} of {path} is inconsistent")
        if name in verdicts:
            raise ResultError(f"case {name} has two verdicts in {path}")
        verdicts[name] = entry
    return verdicts


def combine(cases, results, verdicts):
    """One entry a case, in the order of cases; a case without an agreeing verdict fails the run."""
    entries = []
    for name in cases:
        if name not in results:
            raise ResultError(f"case {name} did not run")
        if name not in verdicts:
            raise ResultError(f"case {name} crashed without a verdict")
        if results[name] != verdicts[name]["passed"]:
            raise ResultError(f"case {name}: the simulator's result and the verdict disagree")
        entries.append(verdicts[name])
    return entries
