# ============================================================================
# flow_report.py  Route and slack figures from the flow's reports
# ============================================================================

import re

TOLERANCE_NS = 1e-3

HEADER = {"max": "max_delay/setup", "min": "min_delay/hold"}

ROW = re.compile(r"(?P<endpoint>\S+(?: \([^)]*\))?)\s+(?P<required>-?\d+\.\d+)\s+(?P<actual>-?\d+\.\d+)"
                 r"\s+(?P<slack>-?\d+\.\d+) \((?P<verdict>MET|VIOLATED)\)")
VIOLATION = re.compile(r"violation type: \S.*\n\s+srcs:.*\n\s+bbox = \(.*\) - \(.*\) on Layer \S+")


class ReportError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Detailed routing
# ----------------------------------------------------------------------------

def route_violations(log_text, report_text):
    """Violations that the detailed router left, from its log and its report."""
    if "DRT-0198" not in log_text:
        raise ReportError("the detailed router did not finish")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("the router log gives no violation count")

    entries = VIOLATION.findall(report_text)
    if VIOLATION.sub("", report_text).strip():
        raise ReportError("the violation report holds lines that are not violations")
    if len(entries) != int(counts[-1]):
        raise ReportError(f"the report lists {len(entries)} violations and the log {counts[-1]}")
    return len(entries)


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def endpoint_slacks(text, check):
    """Every endpoint's slack in an OpenSTA end-format report of one delay type."""
    header = re.compile(rf"{re.escape(HEADER[check])} group \S+")
    other = HEADER["min" if check == "max" else "max"]
    slacks = []
    state = "outside"
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith(other):
            raise ReportError(f"the report holds {other} paths")
        if header.fullmatch(line):
            state = "group"
        elif state == "group" and line.startswith("-----"):
            state = "table"
        elif state == "table" and not line:
            state = "outside"
        elif state == "table":
            slacks.append(row_slack(line, check))
    return slacks


def row_slack(line, check):
    """Slack of one endpoint row, checked against its times and its verdict."""
    row = ROW.fullmatch(line)
    if not row:
        raise ReportError(f"unread row: {line}")
    required, actual, slack = (float(row[name]) for name in ("required", "actual", "slack"))
    margin = required - actual if check == "max" else actual - required
    if abs(margin - slack) > TOLERANCE_NS:
        raise ReportError(f"slack {slack} disagrees with its times: {line}")
    if (slack < 0) != (row["verdict"] == "VIOLATED"):
        raise ReportError(f"slack {slack} disagrees with its verdict: {line}")
    return slack


def worst_slack(text, check):
    """Worst slack in ns over every group of a setup ('max') or hold ('min') report."""
    slacks = endpoint_slacks(text, check)
    if not slacks:
        raise ReportError(f"no {HEADER[check]} endpoint in the report")
    return min(slacks)


# ----------------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------------

def cell_usage(text):
    """Count and area in um2 of the placed cells, fill left out, from report_cell_usage."""
    start = text.find("Cell type report:")
    if start < 0:
        raise ReportError("no cell type report")
    rows = {}
    for line in text[start:].splitlines()[1:]:
        row = re.fullmatch(r"\s+(.+?)\s+(\d+)\s+(\d+\.\d+)", line)
        if not row:
            break
        rows[row[1]] = (int(row[2]), float(row[3]))

    total = rows.pop("Total", None)
    fill = rows.pop("Fill cell", (0, 0.0))
    count = sum(number for number, _ in rows.values())
    area = sum(size for _, size in rows.values())
    if total is None or not count or total[0] != count + fill[0]:
        raise ReportError("the cell type report does not add up to its total")
    return count, area
