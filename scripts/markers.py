import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter

# Counts the markers in a KLayout report database: prints each broken rule with
# its count and "markers = N", and exits 1 if there is any, 2 if the report
# cannot be read or names no rule.


def main(arguments):
    if len(arguments) != 1:
        print("usage: markers.py REPORT.lyrdb", file=sys.stderr)
        return 2
    try:
        root = ElementTree.parse(arguments[0]).getroot()
    except (OSError, ElementTree.ParseError) as error:
        print(f"markers: cannot read {arguments[0]}: {error}", file=sys.stderr)
        return 2
    rules = [category.findtext("name") for category in root.iterfind("categories/category")]
    if not rules:
        print(f"markers: {arguments[0]} names no rule, so no deck ran", file=sys.stderr)
        return 2
    found = Counter(item.findtext("category", "").strip("'\"") for item in root.iterfind("items/item"))
    for rule, count in sorted(found.items()):
        print(f"{rule}: {count}")
    print(f"markers = {sum(found.values())} in {len(rules)} rules on {root.findtext('top-cell')}")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
