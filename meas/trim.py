"""Production trim table, from the IB_TEST reading at 27 C to the PTAT slope code."""
import bisect
import math
import operator
import re
from dataclasses import dataclass

CODE_MIN, CODE_MAX = -4, 3
MERGE_SIGMAS = 3.0


class TrimFileError(ValueError):
    pass


@dataclass
class TrimTable:
    codes: list
    edges: list


def read_params(path):
    """Return the .param assignments of a SPICE file as a dict of lower-case name to text."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TrimFileError(f"{path}: cannot read ({error.strerror})") from error

    # join continuation lines
    statements = []
    for number, line in enumerate(lines, start=1):
        text = re.split(r"\s\$|;", line, maxsplit=1)[0].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not statements:
                raise TrimFileError(f"{path}:{number}: continuation line with nothing before it")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + text[1:])
        else:
            statements.append((number, text))

    params = {}
    for number, text in statements:
        if text.lower() == ".end":
            continue
        if not text.lower().startswith(".param"):
            raise TrimFileError(f"{path}:{number}: expected a .param line, found '{text[:60]}'")
        body = text[len(".param"):]
        assignments = re.findall(r"\s*([A-Za-z_][\w]*)\s*=\s*(\S+)", body)
        if not assignments or re.sub(r"\s*[A-Za-z_][\w]*\s*=\s*\S+", "", body).strip():
            raise TrimFileError(f"{path}:{number}: cannot parse '{text[:60]}'")
        for name, value in assignments:
            key = name.lower()
            if key in params:
                raise TrimFileError(f"{path}:{number}: {name} is set twice")
            params[key] = (value, number)
    return params


def param_number(path, params, name, whole=False):
    if name not in params:
        raise TrimFileError(f"{path}: .param {name} is missing")
    text, number = params[name]
    try:
        value = int(text) if whole else float(text)
    except ValueError:
        kind = "a whole number" if whole else "a plain number"
        raise TrimFileError(f"{path}:{number}: {name} = {text} is not {kind}") from None
    if not math.isfinite(value):
        raise TrimFileError(f"{path}:{number}: {name} = {text} is not finite")
    return value


def load_thresholds(path):
    params = read_params(path)
    count = param_number(path, params, "trim_count", whole=True)
    if count < 1:
        raise TrimFileError(f"{path}: trim_count = {count}, expected at least 1")
    codes = [param_number(path, params, f"trim_code_{index}", whole=True)
             for index in range(1, count + 1)]
    edges = [param_number(path, params, f"trim_edge_{index}") for index in range(1, count)]

    expected = {"trim_count"} | {f"trim_code_{index}" for index in range(1, count + 1)}
    expected |= {f"trim_edge_{index}" for index in range(1, count)}
    extra = sorted(set(params) - expected)
    if extra:
        raise TrimFileError(f"{path}: unexpected parameters for trim_count = {count}: "
                            f"{', '.join(extra)}")
    table = TrimTable(codes=codes, edges=edges)
    check_table(table, path)
    return table


def check_table(table, source="trim table"):
    if len(table.codes) != len(table.edges) + 1:
        raise TrimFileError(f"{source}: {len(table.codes)} codes need "
                            f"{len(table.codes) - 1} edges, found {len(table.edges)}")
    for code in table.codes:
        if code not in range(CODE_MIN, CODE_MAX + 1):
            raise TrimFileError(f"{source}: code {code} is outside {CODE_MIN}..{CODE_MAX}")
    for lower, upper in zip(table.edges, table.edges[1:]):
        if not lower < upper:
            raise TrimFileError(f"{source}: edges must ascend, found {lower} then {upper}")


def pick(reading_ua, table):
    if not math.isfinite(reading_ua):
        raise ValueError(f"IB_TEST reading {reading_ua} is not finite")
    return table.codes[bisect.bisect_right(table.edges, reading_ua)]


def best_code(spreads):
    # Ties go to the code nearest the centre, so the unsteered setting wins when nothing is gained.
    return min(spreads, key=lambda code: (spreads[code], abs(code), code))


def build_table(records, sigma_ua):
    """Group (process, reading_ua, {code: nf_spread_db}) records into a trim table.

    Neighbours closer than 3 sigma cannot be told apart on the tester, so they share the one
    code whose worse spread over the group is least.
    """
    if not sigma_ua > 0 or not math.isfinite(sigma_ua):
        raise ValueError(f"sigma must be a positive number of uA, not {sigma_ua}")
    if not records:
        raise ValueError("no process records to build a table from")
    names = [record[0] for record in records]
    if len(set(names)) != len(names):
        raise ValueError(f"process names repeat: {', '.join(names)}")
    for name, reading, spreads in records:
        if not math.isfinite(reading):
            raise ValueError(f"{name}: reading {reading} is not finite")
        if not spreads:
            raise ValueError(f"{name}: no codes simulated")
        for code, spread in spreads.items():
            if code not in range(CODE_MIN, CODE_MAX + 1) or not math.isfinite(spread):
                raise ValueError(f"{name}: code {code} with spread {spread} is not usable")

    ordered = sorted(records, key=lambda record: record[1])
    limit = MERGE_SIGMAS * sigma_ua

    # group neighbours closer than the limit
    groups = [[ordered[0]]]
    for previous, record in zip(ordered, ordered[1:]):
        if record[1] - previous[1] < limit:
            groups[-1].append(record)
        else:
            groups.append([record])

    notes = [f"Neighbouring readings closer than {MERGE_SIGMAS:g} sigma "
             f"({limit:.3g} uA at sigma {sigma_ua:.3g} uA) share one code."]
    codes = []
    for group in groups:
        shared = set.intersection(*(set(spreads) for _, _, spreads in group))
        if not shared:
            raise ValueError("no code was simulated for every process of "
                             + ", ".join(name for name, _, _ in group))
        worse = {code: max(spreads[code] for _, _, spreads in group) for code in shared}
        code = best_code(worse)
        codes.append(code)
        if len(group) == 1:
            name, reading, spreads = group[0]
            notes.append(f"{name} ({reading:.3f} uA) stands alone and takes code {code:+d} "
                         f"(spread {spreads[code]:.3f} dB).")
            continue
        members = [f"{name} ({reading:.3f} uA, best alone {best_code(spreads):+d})"
                   for name, reading, spreads in group]
        gaps = [f"{later[1] - earlier[1]:.3f}" for earlier, later in zip(group, group[1:])]
        notes.append(f"{', '.join(members[:-1])} and {members[-1]} are merged because "
                     f"neighbours lie {', '.join(gaps)} uA apart, under {limit:.3g} uA, "
                     f"so they share code {code:+d} (worse spread {worse[code]:.3f} dB).")

    edges = [round((left[-1][1] + right[0][1]) / 2, 4) for left, right in zip(groups, groups[1:])]

    # Neighbouring groups that chose the same code need no edge between them.
    merged_codes, merged_edges = [codes[0]], []
    for edge, code in zip(edges, codes[1:]):
        if code == merged_codes[-1]:
            notes.append(f"The edge at {edge:.4f} uA is dropped because code {code:+d} "
                         "serves both sides.")
            continue
        merged_codes.append(code)
        merged_edges.append(edge)

    table = TrimTable(codes=merged_codes, edges=merged_edges)
    check_table(table)
    return table, notes


def write_thresholds(path, table, notes, generator_line):
    check_table(table)
    generator = generator_line.strip()
    if generator.lower().startswith("generated by"):
        generator = generator[len("generated by"):].strip()
    lines = [f"* Generated by {generator}"]
    lines += [f"* {part}".rstrip() for note in notes for part in str(note).splitlines()]
    lines.append(f".param trim_count = {len(table.codes)}")
    lines += [f".param trim_code_{index} = {int(code)}"
              for index, code in enumerate(table.codes, start=1)]
    lines += [f".param trim_edge_{index} = {float(edge)!r}"
              for index, edge in enumerate(table.edges, start=1)]
    with open(path, "w", encoding="utf-8") as handle:
        handle.write("\n".join(lines) + "\n")


def code_bits(code):
    """Slope DAC bits (b2, b1, b0) of a signed code in 3-bit two's complement."""
    try:
        value = operator.index(code)
    except TypeError:
        raise ValueError(f"trim code {code!r} is not a whole number") from None
    if isinstance(code, bool) or not CODE_MIN <= value <= CODE_MAX:
        raise ValueError(f"trim code {code!r} is outside {CODE_MIN}..{CODE_MAX}")
    value &= 0b111
    return (value >> 2) & 1, (value >> 1) & 1, value & 1
