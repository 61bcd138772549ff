# ----------------------------------------------------------------------------
# antenna_check.py    Kit antenna deck on the drawn cells
# ----------------------------------------------------------------------------
import argparse
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

CELLS = ["mixer_core", "mixer", "mixer_iq"]
DECK = os.path.join("ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")

# cumulative ratio that each Ant.b, Ant.d, Ant.e and Ant.f item is judged on
RATIO_TAGS = {
    "Metal1": "m1_ratio", "Metal2": "sum_m1_m2", "Metal3": "sum_m1_m3",
    "Metal4": "sum_m1_m4", "Metal5": "sum_m1_m5", "TopMetal1": "sum_m1_tm1",
    "TopMetal2": "sum_m1_tm2",
    "Via1": "sum_v1", "Via2": "sum_v1_v2", "Via3": "sum_v1_v3", "Via4": "sum_v1_v4",
    "TopVia1": "sum_v1_tv1", "TopVia2": "sum_v1_tv2",
}
CUMULATIVE = {"Ant.b", "Ant.d", "Ant.e", "Ant.f"}
RULES = {f"Ant.{letter}" for letter in "abcdefghi"}
RULE = re.compile(r"^(Ant\.[a-i])(?:_(\w+))?$")
TAGGED = re.compile(r"^\[#(\w+)\] float: (\S+)$")
POLYGON = re.compile(r"^polygon: \(([-\d.,;]+)\)$")

# GDS layers of the conductors that a gate's net runs on, and their labels
CONDUCTORS = [(5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)]
LABELS = {(8, 25): (8, 0), (10, 25): (10, 0), (30, 25): (30, 0), (50, 25): (50, 0), (67, 25): (67, 0)}


class AntennaError(Exception):
    pass


# ============================================================================
# Report
# ============================================================================

def read_report(path):
    """Violation items of a .lyrdb: rule, level, ratio (None for area rules) and gate centre."""
    if not os.path.isfile(path):
        raise AntennaError(f"{path}: no report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise AntennaError(f"{path}: unreadable ({error})") from error
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise AntennaError(f"{path}: not a report database with categories and items")
    rules = {match[1] for category in root.find("categories").iter("category")
             if (match := RULE.match((category.findtext("name") or "").strip()))}
    if missing := sorted(RULES - rules):
        raise AntennaError(f"{path}: the deck ran no {' '.join(missing)}")

    items = []
    for number, item in enumerate(root.find("items").findall("item"), 1):
        category = (item.findtext("category") or "").strip().strip("'")
        match = RULE.match(category)
        if not match:
            raise AntennaError(f"{path}: item {number} has the unknown rule '{category}'")
        rule, level = match[1], match[2]

        values, centre = {}, None
        for value in item.iter("value"):
            text = (value.text or "").strip()
            if tagged := TAGGED.match(text):
                try:
                    values[tagged[1]] = float(tagged[2])
                except ValueError as error:
                    raise AntennaError(f"{path}: item {number}: {error}") from error
            elif polygon := POLYGON.match(text):
                centre = polygon_centre(polygon[1])
            else:
                raise AntennaError(f"{path}: item {number}: unread value '{text}'")

        ratio = None
        if rule in CUMULATIVE:
            tag = RATIO_TAGS.get(level)
            if tag not in values:
                raise AntennaError(f"{path}: item {number} ({category}) carries no {tag or 'known level'}")
            ratio = values[tag]
        items.append({"rule": rule, "level": level, "ratio": ratio, "centre": centre})
    return items


def polygon_centre(text):
    try:
        points = [tuple(float(value) for value in pair.split(",")) for pair in text.split(";")]
    except ValueError as error:
        raise AntennaError(f"unread polygon ({error})") from error
    if not points or any(len(point) != 2 for point in points):
        raise AntennaError(f"unread polygon '{text}'")
    xs, ys = zip(*points)
    return (min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2


def worst_by_rule(items):
    """Largest ratio and its level for each rule; area rules count items only."""
    worst = {}
    for item in items:
        count, ratio, level = worst.get(item["rule"], (0, None, None))
        if item["ratio"] is not None and (ratio is None or item["ratio"] > ratio):
            ratio, level = item["ratio"], item["level"]
        worst[item["rule"]] = (count + 1, ratio, level)
    return worst


# ============================================================================
# Nets of the reported gates
# ============================================================================

def gate_nets(gds, cell, points):
    """Top-cell label of the net on each gate point, from a flat extraction of the wiring."""
    try:
        import klayout.db as db
    except ImportError as error:
        raise AntennaError("naming nets needs the klayout module, which the kit's Python has") from error

    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        raise AntennaError(f"{gds}: no cell {cell}")
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {}
    for number, datatype in CONDUCTORS:
        regions[number] = netlist.make_layer(layout.layer(number, datatype), f"layer{number}")
    for below, above in zip(CONDUCTORS, CONDUCTORS[1:]):
        netlist.connect(regions[below[0]], regions[above[0]])
    for region in regions.values():
        netlist.connect(region)
    netlist.extract_netlist()

    labels = {}
    for (number, datatype), (conductor, _) in LABELS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                spot = shape.text.trans.disp.to_dtype(layout.dbu)
                net = netlist.probe_net(regions[conductor], db.DPoint(spot.x, spot.y))
                if net is not None:
                    labels.setdefault(net.cluster_id, shape.text.string)

    names = []
    for x, y in points:
        net = netlist.probe_net(regions[5], db.DPoint(x, y))
        names.append(labels.get(net.cluster_id, "unnamed") if net is not None else "unnamed")
    return names


# ============================================================================
# Runs
# ============================================================================

def run_deck(deck, python, gds, cell, folder):
    """The kit's deck, antenna rules only, on one thread, in a folder of its own."""
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    command = [python, deck, f"--path={gds}", f"--topcell={cell}", "--antenna_only", "--mp=1",
               f"--run_dir={folder}"]
    with open(os.path.join(folder, "deck.log"), "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    report = os.path.join(folder, f"{os.path.splitext(os.path.basename(gds))[0]}_{cell}_antenna.lyrdb")
    if not os.path.isfile(report):
        raise AntennaError(f"{cell}: the deck exited {result.returncode} and wrote no report; "
                           f"see {os.path.join(folder, 'deck.log')}")
    return result.returncode, report


def check_cell(deck, python, layout, out, cell, name_nets):
    gds = os.path.join(layout, f"{cell}.gds")
    if not os.path.isfile(gds):
        raise AntennaError(f"{gds}: no layout; run make layout")
    code, report = run_deck(deck, python, os.path.abspath(gds), cell, os.path.abspath(os.path.join(out, cell)))
    items = read_report(report)
    if code != 0 and not items:
        raise AntennaError(f"{cell}: the deck exited {code}, and its report lists no violation")
    if code == 0 and items:
        raise AntennaError(f"{cell}: the deck exited 0, and its report lists {len(items)} violations")
    if items and name_nets:
        points = [item["centre"] for item in items]
        if None in points:
            raise AntennaError(f"{report}: an item has no polygon")
        for item, net in zip(items, gate_nets(gds, cell, points)):
            item["net"] = net
    return items


def summary(cell, items):
    lines = [f"{cell}: {len(items)} violations"]
    worst = worst_by_rule(items)
    for rule in sorted(worst):
        count, ratio, level = worst[rule]
        nets = sorted({item.get("net", "?") for item in items if item["rule"] == rule})
        figure = f"worst ratio {ratio:.1f} at {level}" if ratio is not None else "no ratio"
        lines.append(f"    {rule:6} {count:3} items, {figure}, nets {' '.join(nets)}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Runs the kit's antenna deck on the drawn cells.")
    parser.add_argument("--layout", default=os.path.join("build", "layout"))
    parser.add_argument("--out", default=os.path.join("build", "antenna"))
    parser.add_argument("--cells", nargs="+", default=CELLS)
    parser.add_argument("--no-nets", action="store_true", help="skip naming the nets of reported gates")
    options = parser.parse_args()

    try:
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            raise AntennaError("PDK_ROOT is not set")
        deck = os.path.join(kit, DECK)
        if not os.path.isfile(deck):
            raise AntennaError(f"{deck}: the kit's antenna deck is missing")

        failed = []
        for cell in options.cells:
            items = check_cell(deck, sys.executable, options.layout, options.out, cell, not options.no_nets)
            print("\n".join(summary(cell, items)))
            if items:
                failed.append(cell)
    except AntennaError as error:
        print(f"antenna_check: {error}", file=sys.stderr)
        sys.exit(2)
    if failed:
        print(f"antenna_check: antenna rules broken in {' '.join(failed)}", file=sys.stderr)
        sys.exit(1)
    print("antenna_check: no violation in " + " ".join(options.cells))


if __name__ == "__main__":
    main()
