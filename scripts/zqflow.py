#!/usr/bin/env python3
# Logic flow report reader
import re
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DESIGN_KEYS = ("cells", "cell_area_um2", "die_area_um2")

SECTION = re.compile(r"^== (\S+)(?: (\S+))?\s*$")
CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
VIOLATION = re.compile(r"^\s*violation type:", re.IGNORECASE)
ROUTER_COUNT = re.compile(r"Number of violations = (\d+)")


class FlowError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def sections(text):
    """Split the slack report into its titled sections."""
    found = {}
    title = None
    for line in text.splitlines():
        match = SECTION.match(line)
        if match:
            title = " ".join(part for part in match.groups() if part)
            if title in found:
                raise FlowError(f"section '{title}' appears twice")
            found[title] = []
        elif title is not None:
            found[title].append(line)
    return found


def worst_slack(lines, title):
    """Least slack over the paths of one section, each checked against its own verdict and corner."""
    corner = title.split()[-1]
    slacks = []
    for line in lines:
        named = CORNER_LINE.match(line)
        if named and named.group(1) != corner:
            raise FlowError(f"section '{title}' holds a path of corner {named.group(1)}")
        match = SLACK.match(line)
        if not match:
            continue
        text, verdict = match.groups()
        value = float(text)
        if text.startswith("-") != (verdict == "VIOLATED"):
            raise FlowError(f"section '{title}': slack {text} marked {verdict}")

        # Count a violated slack that prints as zero as one step of the last digit below it
        if verdict == "VIOLATED" and value == 0:
            value = -10.0 ** -len(text.partition(".")[2])
        slacks.append(value)
    if not slacks:
        raise FlowError(f"section '{title}' has no slack")
    return min(slacks)


def read_slack(path):
    """Worst setup and hold slack over both corners, with each corner's own figure."""
    found = sections(read_text(path))
    figures = {}
    for check in CHECKS:
        for corner in CORNERS:
            title = f"{check} {corner}"
            if title not in found:
                raise FlowError(f"no section '{title}' in {path}")
            figures[f"{check}_slack_{corner}_ns"] = worst_slack(found[title], title)
        figures[f"{check}_slack_ns"] = min(figures[f"{check}_slack_{corner}_ns"] for corner in CORNERS)

    # Read the design's size
    if "design" not in found:
        raise FlowError(f"no section 'design' in {path}")
    design = {}
    for line in found["design"]:
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != 2 or parts[0] not in DESIGN_KEYS:
            raise FlowError(f"unparsed design line: {line}")
        try:
            design[parts[0]] = float(parts[1])
        except ValueError:
            raise FlowError(f"unparsed design line: {line}") from None
    for key in DESIGN_KEYS:
        if key not in design:
            raise FlowError(f"no {key} in the design section")
    if design["cells"] <= 0:
        raise FlowError("the routed design has no cells")
    figures.update(design)
    return figures


def read_violations(report_path, log_path):
    """Violations in the detailed router's report, which must agree with its log's last count."""
    count = sum(1 for line in read_text(report_path).splitlines() if VIOLATION.match(line))
    counts = ROUTER_COUNT.findall(read_text(log_path))
    if not counts:
        raise FlowError(f"no violation count in {log_path}")
    if int(counts[-1]) != count:
        raise FlowError(f"router log ends at {counts[-1]} violations, report lists {count}")
    return count
